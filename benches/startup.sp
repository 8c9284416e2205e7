Bootstrap and OTA common-mode start-up
* ============================================================================
* startup.sp   bootstrap charge and stage-1 CMFB recovery
* ============================================================================

.param tpd  = 1.45u
.param trel = 1.8u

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
vmid mids  0 0.9
rmid mids  mid  50
vbin bins  0 0.9
rbin bins  bin  50

* The bias current stops with pd and returns 100 ns after it, as from the
* bias cell.
ibb vdda biasb pwl(0 7u {tpd} 7u {tpd+1n} 0 {trel} 0 {trel+100n} 7u)
ibc vdda biasc 7u
ibd vdda biasd pwl(0 5u {tpd} 5u {tpd+1n} 0 {trel} 0 {trel+100n} 5u)
ibe vdda biase 5u

* ----------------------------------------------------------------------------
* Phases: stage 1 samples while clk is high and amplifies while it is low,
* stage 2 the reverse
* ----------------------------------------------------------------------------
vphs   phss   0 pulse(0 {vdd} 1n   0.5n 0.5n 96n 200n)
rphs   phss   phs   50
vphsb  phsbs  0 pulse({vdd} 0 1n 0.5n 0.5n 96n 200n)
rphsb  phsbs  phsb  50
vphse  phses  0 pulse(0 {vdd} 1n   0.5n 0.5n 95n 200n)
rphse  phses  phse  50
vphseb phsebs 0 pulse({vdd} 0 1n 0.5n 0.5n 95n 200n)
rphseb phsebs phseb 50
vpha   phas   0 pulse(0 {vdd} 101n 0.5n 0.5n 96n 200n)
rpha   phas   pha   50
vphab  phabs  0 pulse({vdd} 0 101n 0.5n 0.5n 96n 200n)
rphab  phabs  phab  50
vphae  phaes  0 pulse(0 {vdd} 101n 0.5n 0.5n 95n 200n)
rphae  phaes  phae  50
vphaeb phaebs 0 pulse({vdd} 0 101n 0.5n 0.5n 95n 200n)
rphaeb phaebs phaeb 50

vpd  pds 0 pwl(0 0 {tpd} 0 {tpd+0.5n} {vdd} {trel} {vdd} {trel+0.5n} 0)
rpd  pds pdb 50
vlo  los 0 0
rlo  los lo 50
vhi  his 0 {vdd}
rhi  his hi 50

* ----------------------------------------------------------------------------
* Bootstrapped switch from a discharged capacitor
* ----------------------------------------------------------------------------
vbph   bphs   0 pulse(0 {vdd} 1n   0.5n 0.5n 96n 200n)
rbph   bphs   bph   50
xboot bin bout bph lo vdda vssa bootsw
xcl   bout vssa sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
.ic v(xboot.top)=0 v(xboot.bot)=0

* ----------------------------------------------------------------------------
* Stage 1 twice: outputs started at vdda, then power-down and release
* (xb), and outputs started at vssa (xc)
* ----------------------------------------------------------------------------
* Each copy carries the stage-2 sampling capacitance (500 fF a side) as load.
xb mid mid obp obn obp obn refp refn vcm lo hi lo lo lo lo lo phs phsb phse phseb pha phab biasb pdb vdda vssa mdac1
xlb1 obp vcm sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xlb2 obn vcm sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81

xc mid mid ocp ocn ocp ocn refp refn vcm lo hi lo lo lo lo lo phs phsb phse phseb pha phab biasc lo vdda vssa mdac1
xlc1 ocp vcm sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xlc2 ocn vcm sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81

* ----------------------------------------------------------------------------
* Stage 2 twice, as stage 1, with its scaled OTA
* ----------------------------------------------------------------------------
* Each copy carries the stage-3 sampling capacitance (250 fF a side) as load.
xd mid mid odp odn odp odn refp refn vcm lo hi lo lo lo lo lo pha phab phae phaeb phs phsb biasd pdb vdda vssa mdac2
xld1 odp vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xld2 odn vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

xe mid mid oep oen oep oen refp refn vcm lo hi lo lo lo lo lo pha phab phae phaeb phs phsb biase lo vdda vssa mdac2
xle1 oep vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xle2 oen vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Rail starts: outputs at a rail while the control node sits at its target,
* so the storage capacitors begin about 0.9 V off.
.ic v(obp)={vdd} v(obn)={vdd} v(xb.xota_cmc)=0.93
.ic v(ocp)=0 v(ocn)=0 v(xc.xota_cmc)=0.93
.ic v(odp)={vdd} v(odn)={vdd} v(xd.xota.cmc)=0.93
.ic v(oep)=0 v(oen)=0 v(xe.xota.cmc)=0.93

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save xboot.gate bin obp obn ocp ocn odp odn oep oen vcm
tran 4n 4.6u

* first sampling phase whose boost is within 2% of its settled level (the
* mean of the last three phases)
let boost = v(xboot.gate) - v(bin)
let level = vector(8)
let k = 0
while k < 8
  meas tran gk avg boost from=$&k*200e-9+60e-9 to=$&k*200e-9+95e-9
  let level[k] = gk
  let k = k + 1
end
* 99 marks a level that the run never reaches
let settled = (level[5] + level[6] + level[7])/3
let boot_clocks = 99
let k = 7
while k ge 0
  if abs(level[k] - settled) lt 0.02*settled
    let boot_clocks = k + 1
  end
  let k = k - 1
end
print boot_clocks

* output CM at the end of each amplification phase, stage 1 while clk is
* low and stage 2 while it is high
let eb = v(obp) + v(obn) - 2*v(vcm)
let ec = v(ocp) + v(ocn) - 2*v(vcm)
let ed = v(odp) + v(odn) - 2*v(vcm)
let ee = v(oep) + v(oen) - 2*v(vcm)
let ebv = vector(23)
let ecv = vector(23)
let edv = vector(23)
let eev = vector(23)
let k = 0
while k < 23
  meas tran bk find eb at=$&k*200e-9+196e-9
  meas tran ck find ec at=$&k*200e-9+196e-9
  meas tran dk find ed at=$&k*200e-9+96e-9
  meas tran ek find ee at=$&k*200e-9+96e-9
  let ebv[k] = abs(bk)/2
  let ecv[k] = abs(ck)/2
  let edv[k] = abs(dk)/2
  let eev[k] = abs(ek)/2
  let k = k + 1
end

* clocks until the error enters and stays within 10 mV; the release case
* is watched for 14 clocks, longer than the row allows, because the OTA
* hold lets go about five clocks after the bias returns
let rail_high = 99
let rail_low = 99
let release = 99
let rail_high2 = 99
let rail_low2 = 99
let release2 = 99
let k = 6
while k ge 0
  if ebv[k] gt 0.01
    break
  end
  let rail_high = k + 1
  let k = k - 1
end
let k = 6
while k ge 0
  if ecv[k] gt 0.01
    break
  end
  let rail_low = k + 1
  let k = k - 1
end
let k = 22
while k ge 9
  if ebv[k] gt 0.01
    break
  end
  let release = k - 8
  let k = k - 1
end
let k = 6
while k ge 0
  if edv[k] gt 0.01
    break
  end
  let rail_high2 = k + 1
  let k = k - 1
end
let k = 6
while k ge 0
  if eev[k] gt 0.01
    break
  end
  let rail_low2 = k + 1
  let k = k - 1
end
let k = 22
while k ge 9
  if edv[k] gt 0.01
    break
  end
  let release2 = k - 8
  let k = k - 1
end
let cm_clocks1 = max(release, max(rail_high, rail_low))
let cm_clocks2 = max(release2, max(rail_high2, rail_low2))
let cm_clocks = max(cm_clocks1, cm_clocks2)
print cm_clocks
print cm_clocks1 cm_clocks2
print rail_high rail_low release rail_high2 rail_low2 release2
.endc

.end
