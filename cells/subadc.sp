* ============================================================================
* subadc.sp   1.5-bit sub-ADC with forced decisions
* ============================================================================

.subckt subadc inp inn taphi taplo strobe force_en force_val dp dz dn raw1 raw0 vdda vssa

* ----------------------------------------------------------------------------
* Comparators at +Vref/4 and -Vref/4
* ----------------------------------------------------------------------------
Xcmphi inp inn taphi taplo strobe high highb vdda vssa strongarm
Xcmplo inp inn taplo taphi strobe low  lowb  vdda vssa strongarm

* ----------------------------------------------------------------------------
* Tap decoupling
* ----------------------------------------------------------------------------
* Every strobe draws gate charge from the taps, more from the higher tap
* because its devices conduct harder. Through the ladder's kilohm taps this
* pulled the thresholds in by tens of mV, so each tap is decoupled here.
XCtaphi taphi vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, threshold shift 2 mV at tt (4.5 mV with 0.5 pF)
XCtaplo taplo vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, matches XCtaphi

* ----------------------------------------------------------------------------
* Force input complements
* ----------------------------------------------------------------------------
XMfen  feb force_en  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, one gate load
XMfep  feb force_en  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, one gate load
XMfvn  fvb force_val vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, one gate load
XMfvp  fvb force_val vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, one gate load

* ----------------------------------------------------------------------------
* Write window
* ----------------------------------------------------------------------------
* The strobe stays high until just after the next clock edge, which is also
* where the controller launches the force inputs. The code register is
* therefore only written for a few ns after the strobe rises, while window
* is still high.
XMwn   window strobe vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; L 6 with XCwin, window closes 8 to 10 ns after the strobe rises
XMwp   window strobe vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; reopens the window within 5 ns of the strobe falling
XCwin  window vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF, sets the window length with XMwn

* ----------------------------------------------------------------------------
* Code register
* ----------------------------------------------------------------------------
* Each code bit is a cross-coupled pair written through NMOS trees that only
* conduct while both strobe and window are high, so the force inputs must be
* steady from the strobe's rising edge until the window closes. Each tree has
* its own strobe and window devices to avoid a sneak path between the two
* bits while the register holds.

* code1, set by force_val when forced, else by the upper comparator
XMs1   tail1 strobe    open1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; four in series overpower the 0.42 um hvt PMOS
XMw1   open1 window    vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMs1
XMf1   force1 force_en tail1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMs1
XMc1   cmp1  feb       tail1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMs1
XMv1   c1b   force_val force1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMs1
XMv1b  c1    fvb       force1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMs1
XMh1   c1b   high      cmp1  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMs1
XMh1b  c1    highb     cmp1  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMs1

XMk1n  c1b   c1   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, holds the bit
XMk1p  c1b   c1   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, loses to the write tree
XMk1bn c1    c1b  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, holds the bit
XMk1bp c1    c1b  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, loses to the write tree

* code0, set when forced, else by the lower comparator
XMs0   tail0 strobe    open0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMs1
XMw0   open0 window    vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMs1
XMf0   c0b   force_en  tail0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMs1
XMl0   c0b   low       tail0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMs1
XMc0   cmp0  feb       tail0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMs1
XMl0b  c0    lowb      cmp0  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMs1

XMk0n  c0b   c0   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, holds the bit
XMk0p  c0b   c0   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, loses to the write tree
XMk0bn c0    c0b  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, holds the bit
XMk0bp c0    c0b  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, loses to the write tree

* ----------------------------------------------------------------------------
* Raw bit drivers
* ----------------------------------------------------------------------------
XMr1n  raw1  c1b  vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 10 fF controller input plus the dn gate
XMr1p  raw1  c1b  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1     ; twice the NMOS for equal edges
XMr0n  raw0  c0b  vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; 10 fF controller input plus the dn gate
XMr0p  raw0  c0b  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1     ; twice the NMOS for equal edges

* ----------------------------------------------------------------------------
* DAC decode and drive
* ----------------------------------------------------------------------------
* dp = code1 and code0, dn = neither, dz = neither dp nor dn. A bubble (code
* 10) decodes to dz, so dp and dn are never high together.
XMpn1  dp    c1b  vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 50 fF of DAC switch gates
XMpn2  dp    c0b  vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 50 fF of DAC switch gates
XMpp1  pmid  c1b  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; two in series, 50 fF well inside the 3 ns budget
XMpp2  dp    c0b  pmid vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; two in series, 50 fF well inside the 3 ns budget

XMnn1  dn    raw1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 50 fF of DAC switch gates
XMnn2  dn    raw0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 50 fF of DAC switch gates
XMnp1  nmid  raw1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; two in series, 50 fF well inside the 3 ns budget
XMnp2  dn    raw0 nmid vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; two in series, 50 fF well inside the 3 ns budget

XMzn1  dz    dp   vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 50 fF of DAC switch gates
XMzn2  dz    dn   vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 50 fF of DAC switch gates
XMzp1  zmid  dp   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; two in series, 50 fF well inside the 3 ns budget
XMzp2  dz    dn   zmid vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; two in series, 50 fF well inside the 3 ns budget

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_c1b  c1b  vssa 1f ; wire
cw_c0b  c0b  vssa 1f ; wire
cw_high high vssa 1f ; wire
cw_low  low  vssa 1f ; wire

.ends subadc
