yamrefpipe model: input devices of every comparator
* ============================================================================
* comps.sp   input-device thresholds of every comparator
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

vvdda vdda 0 {vdd}
vlow  low  0 0
vin   ind  0 0.9
rinp  ind  inp 50
rinn  ind  inn 50
vhi   hid  0 0.975
rhi   hid  taphi 50
vlo   lod  0 0.825
rlo   lod  taplo 50
vf6   f6d  0 1.05
rf6   f6d  tap6 50
vf4   f4d  0 0.9
rf4   f4d  tap4 50
vf2   f2d  0 0.75
rf2   f2d  tap2 50

* ----------------------------------------------------------------------------
* Every comparator of the converter, each its own instance
* ----------------------------------------------------------------------------

* The strobes are held low, so each latch sits in reset. Its four input
* devices then share one source and one bulk, each pair shares a drain, and
* their threshold voltages differ only by mismatch. The tap inputs carry
* their nominal levels, and the taps of each domain come from the reference
* deck.
xc1hi inp inn taphi taplo low q1hi b1hi vdda 0 strongarm
xc1lo inp inn taplo taphi low q1lo b1lo vdda 0 strongarm
xc2hi inp inn taphi taplo low q2hi b2hi vdda 0 strongarm
xc2lo inp inn taplo taphi low q2lo b2lo vdda 0 strongarm
xc3hi inp inn taphi taplo low q3hi b3hi vdda 0 strongarm
xc3lo inp inn taplo taphi low q3lo b3lo vdda 0 strongarm
xc4hi inp inn taphi taplo low q4hi b4hi vdda 0 strongarm
xc4lo inp inn taplo taphi low q4lo b4lo vdda 0 strongarm
xc5hi inp inn taphi taplo low q5hi b5hi vdda 0 strongarm
xc5lo inp inn taplo taphi low q5lo b5lo vdda 0 strongarm
xc6hi inp inn taphi taplo low q6hi b6hi vdda 0 strongarm
xc6lo inp inn taplo taphi low q6lo b6lo vdda 0 strongarm
xc7hi inp inn taphi taplo low q7hi b7hi vdda 0 strongarm
xc7lo inp inn taplo taphi low q7lo b7lo vdda 0 strongarm
xc8hi inp inn taphi taplo low q8hi b8hi vdda 0 strongarm
xc8lo inp inn taplo taphi low q8lo b8lo vdda 0 strongarm
xcf2  inp inn tap6  tap2  low qf2  bf2  vdda 0 strongarm
xcf1  inp inn tap4  tap4  low qf1  bf1  vdda 0 strongarm
xcf0  inp inn tap2  tap6  low qf0  bf0  vdda 0 strongarm

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Printed in the order of the devices on inp, inn, thp and thn.
.control
set num_threads=1
op
echo "comparators 19" > comps.out
foreach name 1hi 1lo 2hi 2lo 3hi 3lo 4hi 4lo 5hi 5lo 6hi 6lo 7hi 7lo 8hi 8lo f0 f1 f2
  let vthinp = @m.xc{$name}.xminp.msky130_fd_pr__nfet_01v8[vth]
  let vthinn = @m.xc{$name}.xminn.msky130_fd_pr__nfet_01v8[vth]
  let vththp = @m.xc{$name}.xmthp.msky130_fd_pr__nfet_01v8[vth]
  let vththn = @m.xc{$name}.xmthn.msky130_fd_pr__nfet_01v8[vth]
  echo "vth_$name $&vthinp $&vthinn $&vththp $&vththn" >> comps.out
end
rusage all
.endc

.end
