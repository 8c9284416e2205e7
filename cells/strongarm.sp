* ============================================================================
* strongarm.sp   dual-input StrongARM latch with SR output
* ============================================================================

.subckt strongarm inp inn thp thn strobe q qb vdda vssa

* ----------------------------------------------------------------------------
* Tail and input pairs
* ----------------------------------------------------------------------------
XMtail tail strobe vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 4x the pair width, tail under 0.1 V at 0.3 ns
XMinp  left inp tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      ; WL 0.6 um2, about 6 mV sigma a pair at Avt 5 mV um
XMthn  left thn tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      ; matches XMinp, so the tap pair has the same gm
XMinn  right inn tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1     ; WL 0.6 um2, about 6 mV sigma a pair at Avt 5 mV um
XMthp  right thp tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1     ; matches XMinn

* ----------------------------------------------------------------------------
* Cross-coupled latch
* ----------------------------------------------------------------------------
XMnl outl outr left vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1     ; half the input width, decision 0.6 ns at 1 mV
XMnr outr outl right vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1    ; half the input width, decision 0.6 ns at 1 mV
XMpl outl outr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1     ; regenerates to vdda, equal to the NMOS for a fast rise
XMpr outr outl vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1     ; regenerates to vdda, equal to the NMOS for a fast rise

* ----------------------------------------------------------------------------
* Reset to vdda while strobe is low
* ----------------------------------------------------------------------------
XMrol outl strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; minimum useful, resets 5 fF in under 1 ns
XMror outr strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; minimum useful, resets 5 fF in under 1 ns
XMril left strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  ; clears the pair drains to cut hysteresis
XMrir right strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; clears the pair drains to cut hysteresis

* ----------------------------------------------------------------------------
* SR output latch
* ----------------------------------------------------------------------------
* Equal inverters buffer both latch nodes, so outl and outr see the same load
* whatever the state of the SR latch.
Xbufl  outl  vssa vssa vdda vdda set   sky130_fd_sc_hd__inv_1 ; minimum, 2 fF on the latch node
Xbufr  outr  vssa vssa vdda vdda reset sky130_fd_sc_hd__inv_1 ; minimum, 2 fF on the latch node
Xnorq  reset qb vssa vssa vdda vdda q  sky130_fd_sc_hd__nor2_1 ; minimum, drives one gate and the output
Xnorqb set   q  vssa vssa vdda vdda qb sky130_fd_sc_hd__nor2_1 ; minimum, drives one gate and the output

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_outl  outl  vssa 1f   ; wire
cw_outr  outr  vssa 1f   ; wire
cw_left  left  vssa 0.5f ; wire
cw_right right vssa 0.5f ; wire
cw_tail  tail  vssa 0.5f ; wire

.ends strongarm
