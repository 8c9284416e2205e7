* ============================================================================
* ibias_source.sp   system bias source, a pd-gated mirror on VDDA
* ============================================================================

* The reference current stands for the system's bandgap and runs from its own
* supply, so only the mirror branches load VDDA. Both branches on VDDA are cut
* by pd, as the system's source is.
.subckt ibias_source out pd pdb vdda vsys vssa params: current=10u

* reference from the system
iref  vsys nref {current}
xmn0  nref nref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1  ngate nref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror on VDDA, gated by pd
xmsw0 pgate pdb ngate vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp0  pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1  pout pgate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsw1 out pd pout vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff pgate pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ibias_source
