* ============================================================================
* bias.sp   bias current mirrors with power-down clamp
* ============================================================================

.subckt bias ibias pd bota1 bota2 bota3 bota4 bota5 bota6 bota7 bota8 bref1 bref2 bref3 btrim1 btrim2 vdda vssa

* ----------------------------------------------------------------------------
* Input diode and NMOS mirror
* ----------------------------------------------------------------------------
XMdiode   ibias   ibias   vssa  vssa  sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 ; 10 uA, pin 0.65 V, wide to lower Vgs toward the copy's Vds
XMmirror  pgate   ibias   vssa  vssa  sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 ; 1:1 copy, L = 4 um for VA against its Vds difference

* ----------------------------------------------------------------------------
* PMOS reference diode, two units
* ----------------------------------------------------------------------------
XMref1    pgate   pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, gm/ID 9, 5 uA, VA about 85 V
XMref2    pgate   pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, gm/ID 9, 5 uA, VA about 85 V

* ----------------------------------------------------------------------------
* Output units, 5 uA each
* ----------------------------------------------------------------------------
* Uncascoded units with L = 2 um stay within 1 % over the 0.4 to 1.0 V pin
* range and keep the gate line small enough for a 400 ns wake-up.
XMout1    bota1   pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=9.8 l=2 ad=2.84 as=2.84 pd=20.18 ps=20.18 nf=1 ; 1.4 units, 7 uA into bota1, so the drawn stage 1 settles to 0.01% at ss_cold
XMout2    bota2   pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, 5 uA into bota2
XMout3    bota3   pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, 5 uA into bota3
XMout4    bota4   pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, 5 uA into bota4
XMout5    bota5   pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, 5 uA into bota5
XMout6    bota6   pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, 5 uA into bota6
XMout7    bota7   pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, 5 uA into bota7
XMout8    bota8   pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, 5 uA into bota8
XMout9    bref1   pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, 5 uA into bref1
XMout10   bref2   pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, 5 uA into bref2
XMout11   bref3   pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, 5 uA into bref3
XMout12   btrim1  pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, 5 uA into btrim1
XMout13   btrim2  pgate   vdda  vdda  sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=1 ; unit, 5 uA into btrim2

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* The pin is clamped to vssa because an open pin would be driven to a rail
* if the system's source stayed on.
Xinv      pd      vssa vssa vdda vdda pdb sky130_fd_sc_hd__inv_1 ; minimum, drives one gate
XMclamp   ibias   pd      vssa  vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; holds the pin and NMOS gates at vssa, sinks 10 uA at 0.1 V
XMpullup  pgate   pdb     vdda  vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; holds the PMOS gates at vdda, off leakage under 1 nA

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_pgate pgate vssa 20f ; wire
cw_ibias ibias vssa 10f ; wire

.ends bias
