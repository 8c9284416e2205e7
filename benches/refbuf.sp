refbuf bench: loop phase margins and reference error under the stage-1 DAC load
* ============================================================================
* refbuf.sp   reference buffer stability and DAC-load settling
* ============================================================================

.param run=0 probe=0

* ----------------------------------------------------------------------------
* Supplies, targets and bias
* ----------------------------------------------------------------------------
vvdd    vdda    0  {vdd}
vvddb   vddb    0  {vdd}
vpin    pin     0  1.2
vnin    nin     0  0.6
vcin    cin     0  0.9
rpin    pin     refp_in  1k
rnin    nin     refn_in  1k
rcin    cin     cm_in    1k
vpd     pd      0  0

* Stand-in for one output of the bias cell: a PMOS mirror on its own supply.
iref    bref    0  5u
XMBD    bref    bref  vddb  vddb  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long mirror diode, 5 uA
XMBO    bias    bref  vddb  vddb  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 output, 5 uA

xdut refp_in refn_in cm_in trimp trimn bias pd refp refn vcm tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdda 0 refbuf

* Comparator gates on the taps
ctap1   tap1   0  20f
ctap2   tap2   0  20f
ctap3   tap3   0  20f
ctap4   tap4   0  20f
ctap5   tap5   0  20f
ctap6   tap6   0  20f
ctap7   tap7   0  20f

* ----------------------------------------------------------------------------
* Stage-1 DAC load
* ----------------------------------------------------------------------------
* C1 is 500 fF a side. The input sits just above +Vref/4 (D = +1), which is the
* largest DAC charge a decision can draw, 81 fC a side every amplification phase.
* The summing nodes are held by a source that stands in for the OTA.
vinp    inp_s   0  1.0375
vinn    inn_s   0  0.7625
rinp    inp_s   inp  50
rinn    inn_s   inn  50
vsum    sum_s   0  0.9
rsum    sum_s   sum  50
vphs    phs_s   0  pulse(0 {vdd} 1u   0.5n 0.5n 96n  200n)
vphsb   phsb_s  0  pulse({vdd} 0 1u   0.5n 0.5n 96n  200n)
vpha    pha_s   0  pulse(0 {vdd} 1.1u 0.5n 0.5n 96n  200n)
vphab   phab_s  0  pulse({vdd} 0 1.1u 0.5n 0.5n 96n  200n)
rphs    phs_s phs 50
rphsb   phsb_s phsb 50
rpha    pha_s pha 50
rphab   phab_s phab 50

XNSp inp phs botp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stage-1 switch size
XPSp inp phsb botp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the NMOS for a flat TG
XNAp refp pha botp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stage-1 switch size
XPAp refp phab botp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the NMOS for a flat TG
XNTp vcm phs topp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stage-1 switch size
XPTp vcm phsb topp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the NMOS for a flat TG
XNVp sum pha topp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stage-1 switch size
XPVp sum phab topp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the NMOS for a flat TG
XC1p  topp botp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 m=2 ; C1, two units of 250 fF

XNSn inn phs botn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stage-1 switch size
XPSn inn phsb botn vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the NMOS for a flat TG
XNAn refn pha botn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stage-1 switch size
XPAn refn phab botn vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the NMOS for a flat TG
XNTn vcm phs topn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stage-1 switch size
XPTn vcm phsb topn vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the NMOS for a flat TG
XNVn sum pha topn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stage-1 switch size
XPVn sum phab topn vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the NMOS for a flat TG
XC1n  topn botn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 m=2 ; C1, two units of 250 fF

* ----------------------------------------------------------------------------
* Loop probes (Tian)
* ----------------------------------------------------------------------------
* Each loop is opened at a resistor of the cell that lies in series in it: the
* gate stopper of each FVF shunt device and the sense resistor of each servo.
* The control block opens that resistor with alter and a series voltage source
* plus a shunt current source, both on named inner nets, give the return ratio.
vi_refp_fvf      xdut.g2_p xdut.x_p dc 0 ac {(run==1)*(probe==1)}
ii_refp_fvf      0 xdut.g2_p dc 0 ac {(run==2)*(probe==1)}
vi_refn_fvf      xdut.g2_n xdut.x_n dc 0 ac {(run==1)*(probe==2)}
ii_refn_fvf      0 xdut.g2_n dc 0 ac {(run==2)*(probe==2)}
vi_vcm_fvf       xdut.g2_c xdut.x_c dc 0 ac {(run==1)*(probe==3)}
ii_vcm_fvf       0 xdut.g2_c dc 0 ac {(run==2)*(probe==3)}
vi_refp_replica  xdut.g2q_p xdut.xq_p dc 0 ac {(run==1)*(probe==4)}
ii_refp_replica  0 xdut.g2q_p dc 0 ac {(run==2)*(probe==4)}
vi_refn_replica  xdut.g2q_n xdut.xq_n dc 0 ac {(run==1)*(probe==5)}
ii_refn_replica  0 xdut.g2q_n dc 0 ac {(run==2)*(probe==5)}
vi_vcm_replica   xdut.g2q_c xdut.xq_c dc 0 ac {(run==1)*(probe==6)}
ii_vcm_replica   0 xdut.g2q_c dc 0 ac {(run==2)*(probe==6)}
vi_refp_servo    xdut.sense_p xdut.rep_p dc 0 ac {(run==1)*(probe==7)}
ii_refp_servo    0 xdut.sense_p dc 0 ac {(run==2)*(probe==7)}
vi_refn_servo    xdut.sense_n xdut.rep_n dc 0 ac {(run==1)*(probe==8)}
ii_refn_servo    0 xdut.sense_n dc 0 ac {(run==2)*(probe==8)}
vi_vcm_servo     xdut.sense_c xdut.rep_c dc 0 ac {(run==1)*(probe==9)}
ii_vcm_servo     0 xdut.sense_c dc 0 ac {(run==2)*(probe==9)}

.control
save v(refp) v(refn) v(refp_in) v(refn_in)
tran 0.25n 3u
let vdiff = v(refp) - v(refn)
let vinput = v(refp_in) - v(refn_in)
meas tran quiet find vdiff at=0.99u
meas tran target find vinput at=0.99u
let domain_error_pct = abs(quiet - target)/target*100
meas tran loaded find vdiff at=2.996u
let ref_error_pct = abs(loaded - quiet)/0.6*100

alterparam probe=1
alterparam run=1
reset
alter @r.xdut.xrp2.rbody[resistance] = 1e15
alter @r.xdut.xrp2.rhead[resistance] = 1e15
save v(xdut.g2_p) i(vi_refp_fvf)
ac dec 40 1k 10g
let v1 = v(xdut.g2_p)
let i1 = i(vi_refp_fvf)
alterparam probe=1
alterparam run=2
reset
alter @r.xdut.xrp2.rbody[resistance] = 1e15
alter @r.xdut.xrp2.rhead[resistance] = 1e15
save v(xdut.g2_p) i(vi_refp_fvf)
ac dec 40 1k 10g
let v2 = v(xdut.g2_p)
let i2 = i(vi_refp_fvf)
let loop = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let above = db(loop) gt 0
let margin = vecmin((180 + 180/pi*cph(loop))*above + 1000*(1 - above))
set pm_refp_fvf = $&margin
echo loop refp_fvf margin $pm_refp_fvf

alterparam probe=2
alterparam run=1
reset
alter @r.xdut.xrn2.rbody[resistance] = 1e15
alter @r.xdut.xrn2.rhead[resistance] = 1e15
save v(xdut.g2_n) i(vi_refn_fvf)
ac dec 40 1k 10g
let v1 = v(xdut.g2_n)
let i1 = i(vi_refn_fvf)
alterparam probe=2
alterparam run=2
reset
alter @r.xdut.xrn2.rbody[resistance] = 1e15
alter @r.xdut.xrn2.rhead[resistance] = 1e15
save v(xdut.g2_n) i(vi_refn_fvf)
ac dec 40 1k 10g
let v2 = v(xdut.g2_n)
let i2 = i(vi_refn_fvf)
let loop = -1/(1 - 1/(2*(ac3.i1*v2 - ac3.v1*i2) + ac3.v1 + i2))
let above = db(loop) gt 0
let margin = vecmin((180 + 180/pi*cph(loop))*above + 1000*(1 - above))
set pm_refn_fvf = $&margin
echo loop refn_fvf margin $pm_refn_fvf

alterparam probe=3
alterparam run=1
reset
alter @r.xdut.xrc2.rbody[resistance] = 1e15
alter @r.xdut.xrc2.rhead[resistance] = 1e15
save v(xdut.g2_c) i(vi_vcm_fvf)
ac dec 40 1k 10g
let v1 = v(xdut.g2_c)
let i1 = i(vi_vcm_fvf)
alterparam probe=3
alterparam run=2
reset
alter @r.xdut.xrc2.rbody[resistance] = 1e15
alter @r.xdut.xrc2.rhead[resistance] = 1e15
save v(xdut.g2_c) i(vi_vcm_fvf)
ac dec 40 1k 10g
let v2 = v(xdut.g2_c)
let i2 = i(vi_vcm_fvf)
let loop = -1/(1 - 1/(2*(ac5.i1*v2 - ac5.v1*i2) + ac5.v1 + i2))
let above = db(loop) gt 0
let margin = vecmin((180 + 180/pi*cph(loop))*above + 1000*(1 - above))
set pm_vcm_fvf = $&margin
echo loop vcm_fvf margin $pm_vcm_fvf

alterparam probe=4
alterparam run=1
reset
alter @r.xdut.xrpr2.rbody[resistance] = 1e15
alter @r.xdut.xrpr2.rhead[resistance] = 1e15
save v(xdut.g2q_p) i(vi_refp_replica)
ac dec 40 1k 10g
let v1 = v(xdut.g2q_p)
let i1 = i(vi_refp_replica)
alterparam probe=4
alterparam run=2
reset
alter @r.xdut.xrpr2.rbody[resistance] = 1e15
alter @r.xdut.xrpr2.rhead[resistance] = 1e15
save v(xdut.g2q_p) i(vi_refp_replica)
ac dec 40 1k 10g
let v2 = v(xdut.g2q_p)
let i2 = i(vi_refp_replica)
let loop = -1/(1 - 1/(2*(ac7.i1*v2 - ac7.v1*i2) + ac7.v1 + i2))
let above = db(loop) gt 0
let margin = vecmin((180 + 180/pi*cph(loop))*above + 1000*(1 - above))
set pm_refp_replica = $&margin
echo loop refp_replica margin $pm_refp_replica

alterparam probe=5
alterparam run=1
reset
alter @r.xdut.xrnr2.rbody[resistance] = 1e15
alter @r.xdut.xrnr2.rhead[resistance] = 1e15
save v(xdut.g2q_n) i(vi_refn_replica)
ac dec 40 1k 10g
let v1 = v(xdut.g2q_n)
let i1 = i(vi_refn_replica)
alterparam probe=5
alterparam run=2
reset
alter @r.xdut.xrnr2.rbody[resistance] = 1e15
alter @r.xdut.xrnr2.rhead[resistance] = 1e15
save v(xdut.g2q_n) i(vi_refn_replica)
ac dec 40 1k 10g
let v2 = v(xdut.g2q_n)
let i2 = i(vi_refn_replica)
let loop = -1/(1 - 1/(2*(ac9.i1*v2 - ac9.v1*i2) + ac9.v1 + i2))
let above = db(loop) gt 0
let margin = vecmin((180 + 180/pi*cph(loop))*above + 1000*(1 - above))
set pm_refn_replica = $&margin
echo loop refn_replica margin $pm_refn_replica

alterparam probe=6
alterparam run=1
reset
alter @r.xdut.xrcr2.rbody[resistance] = 1e15
alter @r.xdut.xrcr2.rhead[resistance] = 1e15
save v(xdut.g2q_c) i(vi_vcm_replica)
ac dec 40 1k 10g
let v1 = v(xdut.g2q_c)
let i1 = i(vi_vcm_replica)
alterparam probe=6
alterparam run=2
reset
alter @r.xdut.xrcr2.rbody[resistance] = 1e15
alter @r.xdut.xrcr2.rhead[resistance] = 1e15
save v(xdut.g2q_c) i(vi_vcm_replica)
ac dec 40 1k 10g
let v2 = v(xdut.g2q_c)
let i2 = i(vi_vcm_replica)
let loop = -1/(1 - 1/(2*(ac11.i1*v2 - ac11.v1*i2) + ac11.v1 + i2))
let above = db(loop) gt 0
let margin = vecmin((180 + 180/pi*cph(loop))*above + 1000*(1 - above))
set pm_vcm_replica = $&margin
echo loop vcm_replica margin $pm_vcm_replica

alterparam probe=7
alterparam run=1
reset
alter @r.xdut.xtp.rbody[resistance] = 1e15
alter @r.xdut.xtp.rhead[resistance] = 1e15
save v(xdut.sense_p) i(vi_refp_servo)
ac dec 40 1k 10g
let v1 = v(xdut.sense_p)
let i1 = i(vi_refp_servo)
alterparam probe=7
alterparam run=2
reset
alter @r.xdut.xtp.rbody[resistance] = 1e15
alter @r.xdut.xtp.rhead[resistance] = 1e15
save v(xdut.sense_p) i(vi_refp_servo)
ac dec 40 1k 10g
let v2 = v(xdut.sense_p)
let i2 = i(vi_refp_servo)
let loop = -1/(1 - 1/(2*(ac13.i1*v2 - ac13.v1*i2) + ac13.v1 + i2))
let above = db(loop) gt 0
let margin = vecmin((180 + 180/pi*cph(loop))*above + 1000*(1 - above))
set pm_refp_servo = $&margin
echo loop refp_servo margin $pm_refp_servo

alterparam probe=8
alterparam run=1
reset
alter @r.xdut.xtn.rbody[resistance] = 1e15
alter @r.xdut.xtn.rhead[resistance] = 1e15
save v(xdut.sense_n) i(vi_refn_servo)
ac dec 40 1k 10g
let v1 = v(xdut.sense_n)
let i1 = i(vi_refn_servo)
alterparam probe=8
alterparam run=2
reset
alter @r.xdut.xtn.rbody[resistance] = 1e15
alter @r.xdut.xtn.rhead[resistance] = 1e15
save v(xdut.sense_n) i(vi_refn_servo)
ac dec 40 1k 10g
let v2 = v(xdut.sense_n)
let i2 = i(vi_refn_servo)
let loop = -1/(1 - 1/(2*(ac15.i1*v2 - ac15.v1*i2) + ac15.v1 + i2))
let above = db(loop) gt 0
let margin = vecmin((180 + 180/pi*cph(loop))*above + 1000*(1 - above))
set pm_refn_servo = $&margin
echo loop refn_servo margin $pm_refn_servo

alterparam probe=9
alterparam run=1
reset
alter @r.xdut.xtc.rbody[resistance] = 1e15
alter @r.xdut.xtc.rhead[resistance] = 1e15
save v(xdut.sense_c) i(vi_vcm_servo)
ac dec 40 1k 10g
let v1 = v(xdut.sense_c)
let i1 = i(vi_vcm_servo)
alterparam probe=9
alterparam run=2
reset
alter @r.xdut.xtc.rbody[resistance] = 1e15
alter @r.xdut.xtc.rhead[resistance] = 1e15
save v(xdut.sense_c) i(vi_vcm_servo)
ac dec 40 1k 10g
let v2 = v(xdut.sense_c)
let i2 = i(vi_vcm_servo)
let loop = -1/(1 - 1/(2*(ac17.i1*v2 - ac17.v1*i2) + ac17.v1 + i2))
let above = db(loop) gt 0
let margin = vecmin((180 + 180/pi*cph(loop))*above + 1000*(1 - above))
set pm_vcm_servo = $&margin
echo loop vcm_servo margin $pm_vcm_servo

compose margins values $pm_refp_fvf $pm_refn_fvf $pm_vcm_fvf $pm_refp_replica $pm_refn_replica $pm_vcm_replica $pm_refp_servo $pm_refn_servo $pm_vcm_servo
let pm_deg = vecmin(margins)
let ref_error_pct = tran1.ref_error_pct
let domain_error_pct = tran1.domain_error_pct
print pm_deg ref_error_pct domain_error_pct
.endc

.end
