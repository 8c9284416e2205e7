* ============================================================================
* bootsw.sp   constant-Vgs bootstrapped NMOS sampling switch
* ============================================================================

.subckt bootsw in out phi1 phi1b pd vdda vssa

* ----------------------------------------------------------------------------
* Phase gating
* ----------------------------------------------------------------------------
XON pd phi1 vssa vssa vdda vdda on sky130_fd_sc_hd__and2b_1  ; on only while pd is low
XOFF phi1b pd vssa vssa vdda vdda off sky130_fd_sc_hd__or2_1 ; discharge in pd

* ----------------------------------------------------------------------------
* Main switch
* ----------------------------------------------------------------------------
XMS out gate in vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 155 to 165 ohm over 0.6 to 1.2 V, tau 80 ps on 500 fF

* ----------------------------------------------------------------------------
* Bootstrap capacitor and charge path
* ----------------------------------------------------------------------------
XCB top bot sky130_fd_pr__cap_mim_m3_1       w=12.097 l=12.097 ; 300 fF, about 8 times the switched gate load
* The charge PMOS and the two top-side PMOS sit in their own well at top,
* which rises above vdda while the switch is on.
XMC top gate vdda top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; recharges 300 fF in under 1 ns
XMBOFF bot off vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bottom plate to ground while off

* ----------------------------------------------------------------------------
* Boost path
* ----------------------------------------------------------------------------
XMT top ctl gate top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; top plate to gate while on
XMBIN bot gate in vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; bottom plate to input while on
XMKEEP top gate ctl top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds XMT off while the gate is low
XMCTLC ctl vdda ctlc vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; cascode, keeps Vds below 1.8 V
XMCTL ctlc on vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; turns XMT on, outruns XMKEEP

* ----------------------------------------------------------------------------
* Gate discharge
* ----------------------------------------------------------------------------
XMG1 gate vdda gatec vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode, keeps Vds below 1.8 V
XMG0 gatec off vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; gate to ground in under 1 ns

.ends bootsw
