bias mirror accuracy, power-down and wake-up
* ============================================================================
* bias.sp   bias outputs, power-down current and wake-up
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdda vdda 0 {vdd}
vvssa vssa 0 0
vvsys vsys 0 {vdd}

* pd is asserted from 1000 to 2000 ns.
vpd pdsrc 0 pwl(0 0 1000n 0 1000.5n {vdd} 2000n {vdd} 2000.5n 0)
rpd pdsrc pd 50

* ----------------------------------------------------------------------------
* System bias source
* ----------------------------------------------------------------------------
* A PMOS mirror on its own supply, switched off by pd as in the system.
iref  srcgate 0 10u
XMsd  srcgate srcgate vsys vsys sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; long, so the copy is within 0.5 %
XMsm  srcmid  srcgate vsys vsys sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; matches XMsd
XMsw  srcout  pd      srcmid vsys sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; switch, 10 mV drop at 10 uA
vmsrc srcout ibias 0
csrc  ibias 0 1p

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xbias ibias pd bota1 bota2 bota3 bota4 bota5 bota6 bota7 bota8 bref1 bref2 bref3 btrim1 btrim2 vdda vssa bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Consumer diodes with their sources offset so the pins sit near 0.4 V (low
* group) and 1.0 V (high group). Each diode's bulk is tied to its source.
vlow  slow  0 -0.28
vhigh shigh 0 0.32
vmbota1   bota1   dbota1   0
XMlbota1  dbota1   dbota1   slow  slow  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; consumer diode, about 0.7 V at 7 uA
cw_bota1  bota1   0 20f ; wire
vmbota2   bota2   dbota2   0
XMlbota2  dbota2   dbota2   slow  slow  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; consumer diode, about 0.68 V at 5 uA
cw_bota2  bota2   0 20f ; wire
vmbota3   bota3   dbota3   0
XMlbota3  dbota3   dbota3   slow  slow  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; consumer diode, about 0.68 V at 5 uA
cw_bota3  bota3   0 20f ; wire
vmbota4   bota4   dbota4   0
XMlbota4  dbota4   dbota4   slow  slow  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; consumer diode, about 0.68 V at 5 uA
cw_bota4  bota4   0 20f ; wire
vmbota5   bota5   dbota5   0
XMlbota5  dbota5   dbota5   slow  slow  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; consumer diode, about 0.68 V at 5 uA
cw_bota5  bota5   0 20f ; wire
vmbota6   bota6   dbota6   0
XMlbota6  dbota6   dbota6   slow  slow  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; consumer diode, about 0.68 V at 5 uA
cw_bota6  bota6   0 20f ; wire
vmbota7   bota7   dbota7   0
XMlbota7  dbota7   dbota7   slow  slow  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; consumer diode, about 0.68 V at 5 uA
cw_bota7  bota7   0 20f ; wire
vmbota8   bota8   dbota8   0
XMlbota8  dbota8   dbota8   shigh shigh sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; consumer diode, about 0.68 V at 5 uA
cw_bota8  bota8   0 20f ; wire
vmbref1   bref1   dbref1   0
XMlbref1  dbref1   dbref1   shigh shigh sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; consumer diode, about 0.68 V at 5 uA
cw_bref1  bref1   0 20f ; wire
vmbref2   bref2   dbref2   0
XMlbref2  dbref2   dbref2   shigh shigh sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; consumer diode, about 0.68 V at 5 uA
cw_bref2  bref2   0 20f ; wire
vmbref3   bref3   dbref3   0
XMlbref3  dbref3   dbref3   shigh shigh sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; consumer diode, about 0.68 V at 5 uA
cw_bref3  bref3   0 20f ; wire
vmbtrim1  btrim1  dbtrim1  0
XMlbtrim1 dbtrim1  dbtrim1  shigh shigh sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; consumer diode, about 0.68 V at 5 uA
cw_btrim1 btrim1  0 20f ; wire
vmbtrim2  btrim2  dbtrim2  0
XMlbtrim2 dbtrim2  dbtrim2  shigh shigh sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; consumer diode, about 0.68 V at 5 uA
cw_btrim2 btrim2  0 20f ; wire

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 1n 2800n
.save v(ibias) i(vvdda) i(vmsrc) v(bota1) v(bref1) i(vmbota1) i(vmbota2) i(vmbota3) i(vmbota4) i(vmbota5) i(vmbota6) i(vmbota7) i(vmbota8) i(vmbref1) i(vmbref2) i(vmbref3) i(vmbtrim1) i(vmbtrim2)

.control
run

* Output accuracy before power-down; bota1 carries 7 uA, the others 5 uA
meas tran iout avg i(vmbota1) from=900n to=1000n
let worst = abs(iout - 7u)/7u*100
foreach out bota2 bota3 bota4 bota5 bota6 bota7 bota8 bref1 bref2 bref3 btrim1 btrim2
  meas tran iout avg i(vm$out) from=900n to=1000n
  let error = abs(iout - 5u)/5u*100
  let worst = (worst + error + abs(worst - error))/2
end
let output_error_pct = worst

* Source current and pin voltages of the two load groups
meas tran i_source avg i(vmsrc) from=900n to=1000n
let source_ua = i_source/1u
meas tran pin_run_v avg v(ibias) from=900n to=1000n
meas tran i_run avg i(vvdda) from=900n to=1000n
let run_current_ua = abs(i_run)/1u
meas tran pin_low_v  avg v(bota1) from=900n to=1000n
meas tran pin_high_v avg v(bref1) from=900n to=1000n

* Power-down
meas tran i_vdda avg i(vvdda) from=1500n to=2000n
meas tran i_src  avg i(vmsrc) from=1500n to=2000n
meas tran pin_v  avg v(ibias) from=1500n to=2000n
let pd_current_ua = (abs(i_vdda) + abs(i_src))/1u

* Wake-up, last time any output is 2 % away from its final value
let last = 2000n
foreach out bota1 bota2 bota3 bota4 bota5 bota6 bota7 bota8 bref1 bref2 bref3 btrim1 btrim2
  meas tran ifinal avg i(vm$out) from=2750n to=2800n
  let away = (abs(i(vm$out) - ifinal) gt 0.02*abs(ifinal)) * (time gt 2000n)
  let tlast = vecmax(away * time)
  let last = (last + tlast + abs(last - tlast))/2
end
let start_ns = (last - 2000n)/1n

print output_error_pct pd_current_ua pin_v start_ns pin_low_v pin_high_v source_ua pin_run_v run_current_ua
.endc

.end
