MDAC feedback loops, differential and common-mode phase margins
* ============================================================================
* loop.sp   phase margins of the three MDAC amplifier loops
* ============================================================================

* Each stage is held in its amplification phase with its next stage
* sampling, and the loop is opened at the fb ports by a series voltage probe
* and a shunt current probe (Middlebrook double injection, exact for the
* loading). The summing nodes and the SC CMFB control node have no DC path
* in this phase, so the bench gives them the operating point that the
* switched circuit settles to: 10 Gohm from each summing node to vcm (the
* top-plate switch) and 10 Gohm from each control node to vbref plus the
* output CM error (the charged storage capacitors). Both are far above the
* node impedances at every frequency of interest.
* The common-mode loop gain comes from Blackman's relation at the outputs,
* T = Zopen/Zclosed - 1, with the control node AC-grounded for Zopen.

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vvdda vdda 0 {vdd}
vvssa vssa 0 0

vrp  refps 0 1.2
rrp  refps refp 10
vrn  refns 0 0.6
rrn  refns refn 10
vcm  vcms  0 0.9
rcm  vcms  vcm  10
vth  taphis 0 0.975
rth  taphis taphi 50
vtl  taplos 0 0.825
rtl  taplos taplo 50

ib1 vdda bias1 7u
ib2 vdda bias2 5u
ib3 vdda bias3 5u

* ----------------------------------------------------------------------------
* Static phases: the stage under test amplifies, its load samples
* ----------------------------------------------------------------------------
vhi  his 0 {vdd}
rhi  his hi 50
vlo  los 0 0
rlo  los lo 50

* ----------------------------------------------------------------------------
* Stage 1: mdac1 loaded by mdac2 and a subadc
* ----------------------------------------------------------------------------
rin1p vcm in1p 50
rin1n vcm in1n 50
xs1 in1p in1n o1p o1n f1p f1n refp refn vcm lo hi lo lo lo lo lo lo hi lo hi hi lo bias1 lo vdda vssa mdac1
xl1 o1p o1n l1p l1n l1p l1n refp refn vcm lo hi lo lo lo lo lo hi lo hi lo lo hi nb1 hi vdda vssa mdac2
xa1 o1p o1n taphi taplo lo lo lo a1p a1z a1n a1r1 a1r0 vdda vssa subadc

* ----------------------------------------------------------------------------
* Stage 2: mdac2 loaded by mdacbe and a subadc
* ----------------------------------------------------------------------------
rin2p vcm in2p 50
rin2n vcm in2n 50
xs2 in2p in2n o2p o2n f2p f2n refp refn vcm lo hi lo lo lo lo lo lo hi lo hi hi lo bias2 lo vdda vssa mdac2
xl2 o2p o2n l2p l2n l2p l2n refp refn vcm lo hi lo hi lo hi lo lo hi nb2 hi vdda vssa mdacbe
xa2 o2p o2n taphi taplo lo lo lo a2p a2z a2n a2r1 a2r0 vdda vssa subadc

* ----------------------------------------------------------------------------
* Back-end stage: mdacbe loaded by mdacbe and a subadc
* ----------------------------------------------------------------------------
rin3p vcm in3p 50
rin3n vcm in3n 50
xs3 in3p in3n o3p o3n f3p f3n refp refn vcm lo hi lo lo hi lo hi hi lo bias3 lo vdda vssa mdacbe
xl3 o3p o3n l3p l3n l3p l3n refp refn vcm lo hi lo hi lo hi lo lo hi nb3 hi vdda vssa mdacbe
xa3 o3p o3n taphi taplo lo lo lo a3p a3z a3n a3r1 a3r0 vdda vssa subadc

* ----------------------------------------------------------------------------
* Loop probes at the fb ports
* ----------------------------------------------------------------------------
vp1p f1p o1p dc 0 ac 0
vp1n f1n o1n dc 0 ac 0 180
ii1p 0 f1p dc 0 ac 0
ii1n 0 f1n dc 0 ac 0 180
ic1p 0 f1p dc 0 ac 0
ic1n 0 f1n dc 0 ac 0

vp2p f2p o2p dc 0 ac 0
vp2n f2n o2n dc 0 ac 0 180
ii2p 0 f2p dc 0 ac 0
ii2n 0 f2n dc 0 ac 0 180
ic2p 0 f2p dc 0 ac 0
ic2n 0 f2n dc 0 ac 0

vp3p f3p o3p dc 0 ac 0
vp3n f3n o3n dc 0 ac 0 180
ii3p 0 f3p dc 0 ac 0
ii3n 0 f3n dc 0 ac 0 180
ic3p 0 f3p dc 0 ac 0
ic3n 0 f3n dc 0 ac 0

* ----------------------------------------------------------------------------
* Operating point of the floating nodes
* ----------------------------------------------------------------------------
rs1p xs1.sump vcm 1e10
rs1n xs1.sumn vcm 1e10
bc1  c1 0 v = v(xs1.xota_vbref) + (v(o1p) + v(o1n))/2 - v(vcm)
rc1  c1 xs1.xota_cmc 1e10
cg1  xs1.xota_cmc 0 1e-18

rs2p xs2.sump vcm 1e10
rs2n xs2.sumn vcm 1e10
bc2  c2 0 v = v(xs2.xota.vbref) + (v(o2p) + v(o2n))/2 - v(vcm)
rc2  c2 xs2.xota.cmc 1e10
cg2  xs2.xota.cmc 0 1e-18

rs3p xs3.sump vcm 1e10
rs3n xs3.sumn vcm 1e10
bc3  c3 0 v = v(xs3.xota.vbref) + (v(o3p) + v(o3n))/2 - v(vcm)
rc3  c3 xs3.xota.cmc 1e10
cg3  xs3.xota.cmc 0 1e-18

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save o1p o1n f1p f1n o2p o2n f2p f2n o3p o3n f3p f3n vp1p#branch vp2p#branch vp3p#branch

* differential voltage injection
alter vp1p acmag=1
alter vp1n acmag=1
alter vp2p acmag=1
alter vp2n acmag=1
alter vp3p acmag=1
alter vp3n acmag=1
ac dec 10 10 1g
let tv1 = -(v(o1p) - v(o1n))/(v(f1p) - v(f1n))
let tv2 = -(v(o2p) - v(o2n))/(v(f2p) - v(f2n))
let tv3 = -(v(o3p) - v(o3n))/(v(f3p) - v(f3n))
set plotv = $curplot

* differential current injection
alter vp1p acmag=0
alter vp1n acmag=0
alter vp2p acmag=0
alter vp2n acmag=0
alter vp3p acmag=0
alter vp3n acmag=0
alter ii1p acmag=1
alter ii1n acmag=1
alter ii2p acmag=1
alter ii2n acmag=1
alter ii3p acmag=1
alter ii3n acmag=1
ac dec 10 10 1g
let ti1 = i(vp1p)/(1 - i(vp1p))
let ti2 = i(vp2p)/(1 - i(vp2p))
let ti3 = i(vp3p)/(1 - i(vp3p))
let t1 = ({$plotv}.tv1*ti1 - 1)/({$plotv}.tv1 + ti1 + 2)
let t2 = ({$plotv}.tv2*ti2 - 1)/({$plotv}.tv2 + ti2 + 2)
let t3 = ({$plotv}.tv3*ti3 - 1)/({$plotv}.tv3 + ti3 + 2)
let g1 = db(t1)
let g2 = db(t2)
let g3 = db(t3)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let p3 = 180/pi*cph(t3)
meas ac ugf1 when g1=0
meas ac ugf2 when g2=0
meas ac ugf3 when g3=0
meas ac ph1 find p1 when g1=0
meas ac ph2 find p2 when g2=0
meas ac ph3 find p3 when g3=0
let pm1_deg = 180 + ph1
let pm2_deg = 180 + ph2
let pm3_deg = 180 + ph3
let pmbe_deg = pm3_deg
meas ac gain1_db find g1 at=100
meas ac gain2_db find g2 at=100
meas ac gainbe_db find g3 at=100
let ugf1_mhz = ugf1/1e6
let ugf2_mhz = ugf2/1e6
let ugfbe_mhz = ugf3/1e6
print pm1_deg
print pm2_deg
print pmbe_deg
print ugf1_mhz
print ugf2_mhz
print ugfbe_mhz

* common-mode current injection, CMFB closed
alter ii1p acmag=0
alter ii1n acmag=0
alter ii2p acmag=0
alter ii2n acmag=0
alter ii3p acmag=0
alter ii3n acmag=0
alter ic1p acmag=1
alter ic1n acmag=1
alter ic2p acmag=1
alter ic2n acmag=1
alter ic3p acmag=1
alter ic3n acmag=1
ac dec 10 100k 1g
let z1 = v(o1p) + v(o1n)
let z2 = v(o2p) + v(o2n)
let z3 = v(o3p) + v(o3n)
set plotc = $curplot

* common-mode current injection, control nodes AC-grounded
alter cg1 c=1
alter cg2 c=1
alter cg3 c=1
ac dec 10 100k 1g
let c1 = (v(o1p) + v(o1n))/{$plotc}.z1 - 1
let c2 = (v(o2p) + v(o2n))/{$plotc}.z2 - 1
let c3 = (v(o3p) + v(o3n))/{$plotc}.z3 - 1
let h1 = db(c1)
let h2 = db(c2)
let h3 = db(c3)
let q1 = 180/pi*cph(c1)
let q2 = 180/pi*cph(c2)
let q3 = 180/pi*cph(c3)
meas ac cugf1 when h1=0
meas ac cugf2 when h2=0
meas ac cugf3 when h3=0
meas ac cph1 find q1 when h1=0
meas ac cph2 find q2 when h2=0
meas ac cph3 find q3 when h3=0
let cm1 = 180 + cph1
let cm2 = 180 + cph2
let cm3 = 180 + cph3
let cm_pm_deg = min(cm1, min(cm2, cm3))

print cm_pm_deg
.endc

.end
