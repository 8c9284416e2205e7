* ============================================================================
* bootsw.sp   constant-Vgs bootstrapped NMOS sampling switch
* ============================================================================

.subckt bootsw in out phi1 pd vdda vssa

* ----------------------------------------------------------------------------
* Phase gating
* ----------------------------------------------------------------------------
* Break before make at both edges. At turn-on, on rises only after off has
* fallen and boff falls only after on has risen, so the bottom plate is
* held while the gate charges. At turn-off, boff rises with off, not with
* on, so the bottom plate is not grounded while XMBIN still joins it to the
* input. off comes from phi1 itself, because a shared complement line is
* too slow to open the switch before the next phase.
XOFF pd phi1 vssa vssa vdda vdda off sky130_fd_sc_hd__or2b_1            ; discharge in pd
XON off phi1 vssa vssa vdda vdda on sky130_fd_sc_hd__and2b_1            ; waits for off
XONB on vssa vssa vdda vdda onb sky130_fd_sc_hd__inv_1                  ; on complement
XBOFF phi1 onb off vssa vssa vdda vdda boff sky130_fd_sc_hd__a21o_1     ; held through turn-on, set by off

* ----------------------------------------------------------------------------
* Main switch
* ----------------------------------------------------------------------------
XMS out gate in vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 155 to 165 ohm over 0.6 to 1.2 V, tau 80 ps on 500 fF

* ----------------------------------------------------------------------------
* Bootstrap capacitor and charge path
* ----------------------------------------------------------------------------
XCB top bot sky130_fd_pr__cap_mim_m3_1       w=9.877 l=9.877 ; 200 fF, boost 1.75 V at ff 1.9 V, so the main switch's VGD stays under 1.95 V while its output catches up
* The PMOS sit in their own well at top, which rises above vdda while the
* switch is on.
XMC top gate vdda top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; recharges 200 fF in under 1 ns
XMBOFF bot boff vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; holds the bottom plate within 50 mV of ground while the gate charges

* ----------------------------------------------------------------------------
* Boost path
* ----------------------------------------------------------------------------
* XMT's gate is pulled to the bottom plate, not to vssa: ground at turn-on
* and the input while the switch is on, so the boost path holds no more
* than the bootstrap voltage. XMCTLC keeps the pull-down devices below
* vdda while XMKEEP holds ctl at top.
XMT top ctl gate top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; top plate to gate, gate up in 0.3 ns
XMBIN bot gate in vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; bottom plate to input while on
XMKEEP top gate ctl top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; holds XMT off while the gate is low
XMCTLC ctl vdda ctlc vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; cascode
XMCTL ctlc on bot vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; turns XMT on, outruns XMKEEP
XMCB ctlc gate bot vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; keeps XMT on through turn-off, as the bottom plate falls

* ----------------------------------------------------------------------------
* Gate discharge
* ----------------------------------------------------------------------------
XMG1 gate vdda gatec vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; cascode, twice XMG0 so gatec stays high until the gate falls
XMG0 gatec off vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; gate to ground in under 1 ns
XMGH gatec off vdda top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; holds gatec at vdda while on, against the gate's rise

* ----------------------------------------------------------------------------
* Damping
* ----------------------------------------------------------------------------
* The edges of off and boff and the gate's rise kick these nodes past vdda
* through the overlap capacitance of the devices they drive. About 17 fF on
* each holds the kicks under 30 mV at ff 1.9 V.
XMDG vssa gatec vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; gatec
XMDO vssa off vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; off
XMDB vssa boff vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; boff

.ends bootsw
