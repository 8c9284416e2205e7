* ============================================================================
* blockruns_stage.sp   a small MDAC for the summing-network tests
* ============================================================================
* Two C1 units, one C2 unit and one dither capacitor a side, sampled through
* a bootstrapped switch, with parasitic capacitors of every kind on sump.

.subckt sw in out g b
xm out g in b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends sw

.subckt boot in out phi vdda vssa
xms   out gate in vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15
xcb   top bot sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xmc   top gate vdda top sky130_fd_pr__pfet_01v8 w=2 l=0.15
xmbin bot gate in vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15
xmt   top phi gate top sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends boot

.subckt stagetest inp inn outp outn fbp fbn refp refn vcm phi pha vdda vssa
* positive side
xc1ap sump c1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1bp sump c1bp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p  sump c2p  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcdp  sump dp   sky130_fd_pr__cap_mim_m3_1 w=2  l=2
xb1ap inp c1ap phi vdda vssa boot
xb1bp inp c1bp phi vdda vssa boot
xb2p  inp c2p  phi vdda vssa boot
xs1ap c1ap refp pha vssa sw
xs1bp c1bp refn pha vssa sw
xsfp  c2p  fbp  pha vssa sw
xsdp  dp   refp pha vssa sw
xsvp  dp   vcm  phi vssa sw
xtp   sump vcm  phi vssa sw
xm2   fp sump tail vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5
cw1   sump vssa 10f
cw2   sump c1ap 2f
cw3   sump c2n 1f
cw4   sump sumn 3f
* negative side
xc1an sumn c1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1bn sumn c1bn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n  sumn c2n  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcdn  dn   sumn sky130_fd_pr__cap_mim_m3_1 w=2  l=2
xb1an inn c1an phi vdda vssa boot
xb1bn inn c1bn phi vdda vssa boot
xb2n  inn c2n  phi vdda vssa boot
xs1an c1an refn pha vssa sw
xs1bn c1bn refp pha vssa sw
xsfn  c2n  fbn  pha vssa sw
xsdn  dn   refn pha vssa sw
xsvn  dn   vcm  phi vssa sw
xtn   sumn vcm  phi vssa sw
xm1   fn sumn tail vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5
cw5   sumn vssa 20f
.ends stagetest
