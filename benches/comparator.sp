comparator thresholds, decision delay and forced decisions
* ============================================================================
* comparator.sp   subadc and flash2 thresholds, delay and force
* ============================================================================

.param half = {vdd/2}
.csparam half = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies and reference ladder
* ----------------------------------------------------------------------------
vvdda vdda 0 {vdd}
vvssa vssa 0 0

vrefp refpsrc 0 1.2
vrefn refnsrc 0 0.6
rrefp refpsrc tap8 5
rrefn refnsrc tap0 5
XRlad1 tap0 tap1 vssa sky130_fd_pr__res_high_po_1p41 l=5 ; about 1.2 kohm a segment
XRlad2 tap1 tap2 vssa sky130_fd_pr__res_high_po_1p41 l=5
XRlad3 tap2 tap3 vssa sky130_fd_pr__res_high_po_1p41 l=5
XRlad4 tap3 tap4 vssa sky130_fd_pr__res_high_po_1p41 l=5
XRlad5 tap4 tap5 vssa sky130_fd_pr__res_high_po_1p41 l=5
XRlad6 tap5 tap6 vssa sky130_fd_pr__res_high_po_1p41 l=5
XRlad7 tap6 tap7 vssa sky130_fd_pr__res_high_po_1p41 l=5
XRlad8 tap7 tap8 vssa sky130_fd_pr__res_high_po_1p41 l=5

* ----------------------------------------------------------------------------
* Stimuli
* ----------------------------------------------------------------------------
* Strobes rise at 50 ns + k x 100 ns. Inputs and force levels change on the
* 100 ns grid, 50 ns ahead of the strobe that uses them, except the force
* levels, which move 10 ns before a strobe ends as they do in the converter.
*   k  0 to 31   subadc ramp across +150 mV, flash across +300 mV
*   k 32 to 63   subadc ramp across -150 mV, flash across -300 mV
*   k 64 to 73   subadc delay step and forced sequence, flash ramp across 0
vstrobe strobesrc 0 pulse(0 {vdd} 50n 0.5n 0.5n 40n 100n)
rstrobe strobesrc strobe 50

vcm   cm 0 0.9
vdiff diff 0 pwl(0 0.070 3200n 0.230 3200.5n -0.230 6400n -0.070
+ 6400.5n 0.155 6500n 0.155 6500.5n -0.155 6600n -0.155 6600.5n -0.3 6800n -0.3
+ 6800.5n 0.3 7100n 0.3 7100.5n -0.3 7300n -0.3 7300.5n 0)
einp inpsrc cm diff 0 0.5
einn innsrc cm diff 0 -0.5
rinp inpsrc inp 50
rinn innsrc inn 50

vflash flashdiff 0 pwl(0 0.220 3200n 0.380 3200.5n -0.380 6400n -0.220 6400.5n -0.080 9600n 0.080)
efinp finpsrc cm flashdiff 0 0.5
efinn finnsrc cm flashdiff 0 -0.5
rfinp finpsrc finp 50
rfinn finnsrc finn 50

vfe forceensrc 0 pwl(0 0 6580n 0 6580.5n {vdd} 6980n {vdd} 6980.5n 0 7180n 0 7180.5n {vdd} 7280n {vdd} 7280.5n 0)
vfv forcevalsrc 0 pwl(0 0 6580n 0 6580.5n {vdd} 6680n {vdd} 6680.5n 0 6880n 0 6880.5n {vdd} 7180n {vdd} 7180.5n 0)
rfe forceensrc force_en 50
rfv forcevalsrc force_val 50

* ----------------------------------------------------------------------------
* Devices under test and loads
* ----------------------------------------------------------------------------
xsub   inp inn tap5 tap3 strobe force_en force_val dp dz dn raw1 raw0 vdda vssa subadc
xflash finp finn tap2 tap4 tap6 strobe fraw2 fraw1 fraw0 vdda vssa flash2

* DAC switch gates of one MDAC on each decision, controller inputs on raw bits
cdp    dp    vssa 50f
cdz    dz    vssa 50f
cdn    dn    vssa 50f
craw1  raw1  vssa 10f
craw0  raw0  vssa 10f
cfraw2 fraw2 vssa 10f
cfraw1 fraw1 vssa 10f
cfraw0 fraw0 vssa 10f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The latch resolves a few mV within 0.5 ns. At the default reltol the
* integration error alone flipped decisions 50 mV from threshold.
.options reltol=1e-4
.tran 1n 9700n
.save v(strobe) v(dp) v(dz) v(dn) v(raw1) v(raw0) v(fraw2) v(fraw1) v(fraw0) i(vvdda)

.control
run

* Thresholds: count the low decisions of each 32-strobe ramp, 5 mV a
* strobe over 160 mV about each nominal threshold, so a mismatch seed of up
* to 80 mV is still measured. A count of 0 or 32 means the threshold lies
* outside its ramp, and reads 999 mV.
let zero1 = 0
let zero0 = 0
let fzero2 = 0
let fzero0 = 0
let fzero1 = 0
let k = 0
while k < 32
  let t1 = 140n + k*100n
  let t2 = 3340n + k*100n
  let t3 = 6540n + k*100n
  meas tran high1  find v(raw1)  at=$&t1
  meas tran high0  find v(raw0)  at=$&t2
  meas tran fhigh2 find v(fraw2) at=$&t1
  meas tran fhigh0 find v(fraw0) at=$&t2
  meas tran fhigh1 find v(fraw1) at=$&t3
  let zero1  = zero1  + (high1  lt half)
  let zero0  = zero0  + (high0  lt half)
  let fzero2 = fzero2 + (fhigh2 lt half)
  let fzero0 = fzero0 + (fhigh0 lt half)
  let fzero1 = fzero1 + (fhigh1 lt half)
  let k = k + 1
end
let threshold_error_mv     = abs(70 + 5*zero1 - 150)   + 999*((zero1 eq 0) + (zero1 eq 32))
let threshold_low_error_mv = abs(-230 + 5*zero0 + 150) + 999*((zero0 eq 0) + (zero0 eq 32))
let ferror2 = abs(220 + 5*fzero2 - 300)  + 999*((fzero2 eq 0) + (fzero2 eq 32))
let ferror0 = abs(-380 + 5*fzero0 + 300) + 999*((fzero0 eq 0) + (fzero0 eq 32))
let ferror1 = abs(-80 + 5*fzero1)        + 999*((fzero1 eq 0) + (fzero1 eq 32))
let flash_error_mv = (ferror2 + ferror0 + abs(ferror2 - ferror0))/2
let flash_error_mv = (flash_error_mv + ferror1 + abs(flash_error_mv - ferror1))/2
let subadc_error_mv = (threshold_error_mv + threshold_low_error_mv + abs(threshold_error_mv - threshold_low_error_mv))/2
let comparator_error_mv = (subadc_error_mv + flash_error_mv + abs(subadc_error_mv - flash_error_mv))/2

* Decision delay at 5 mV overdrive, strobe 64
meas tran tstrobe when v(strobe)=half rise=1 td=6440n
meas tran tdp     when v(dp)=half     rise=1 td=6440n
let delay_ns = (tdp - tstrobe)/1n

* Forced sequence, strobes 64 to 73, checked at the end of each strobe and
* 55 ns later, both after the force inputs have moved for the next strobe.
* Expected decisions are stored as D + 1.
compose expect values 2 0 2 1 1 2 2 0 1 1
let force_errors = 0
let j = 0
while j < 10
  let d = expect[j] - 1
  foreach offset 90n 145n
    let t = 6400n + j*100n + $offset
    meas tran r1 find v(raw1) at=$&t
    meas tran r0 find v(raw0) at=$&t
    meas tran vp find v(dp)   at=$&t
    meas tran vz find v(dz)   at=$&t
    meas tran vn find v(dn)   at=$&t
    let wrong = ((r1 gt half) ne (d eq 1)) + ((r0 gt half) ne (d ge 0))
    let wrong = wrong + ((vp gt half) ne (d eq 1)) + ((vz gt half) ne (d eq 0)) + ((vn gt half) ne (d eq -1))
    let force_errors = force_errors + (wrong gt 0)
  end
  let j = j + 1
end

meas tran i_active avg i(vvdda) from=0 to=9700n
let current_ua = abs(i_active)/1u

print threshold_error_mv threshold_low_error_mv delay_ns force_errors flash_error_mv comparator_error_mv current_ua
.endc

.end
