yamrefpipe adc: sixteen DC levels, trims at mid-code
* ============================================================================
* adc.sp   whole converter, sixteen held levels
* ============================================================================

.include ../top/adc_core.sp
.include trimdrive.sp
.include ibias_source.sp
.include converter.sp

* trim_load stays low, so both trims keep the controller's reset code 64.
.param period=200n trim1=64 trim2=64

* ----------------------------------------------------------------------------
* Power-down and input
* ----------------------------------------------------------------------------

* One level a clock from period 5, changed in the middle of phi2. Low and
* high levels alternate, so every stage's input jumps between conversions
* and a comparator that keeps its last decision shows as a code error.
* -0.22475 V and +0.22475 V put stage 2's input (2 vin - D 0.6 V) 0.5 mV
* from its thresholds, above +0.15 V and below -0.15 V, so its comparators
* resolve late and their raw bits test the controller's capture edges.

vpd   pdd   0 0
vpdb  pdbd  0 {vdd}
vload loadd 0 0
vinp inpd 0 pwl(
+ 0 {0.9+(-0.54963)/2}  1160n {0.9+(-0.54963)/2}  1161n {0.9+(+0.55037)/2}  1360n {0.9+(+0.55037)/2}
+ 1361n {0.9+(-0.47630)/2}  1560n {0.9+(-0.47630)/2}  1561n {0.9+(+0.47704)/2}  1760n {0.9+(+0.47704)/2}
+ 1761n {0.9+(-0.40296)/2}  1960n {0.9+(-0.40296)/2}  1961n {0.9+(+0.40370)/2}  2160n {0.9+(+0.40370)/2}
+ 2161n {0.9+(-0.32963)/2}  2360n {0.9+(-0.32963)/2}  2361n {0.9+(+0.33037)/2}  2560n {0.9+(+0.33037)/2}
+ 2561n {0.9+(-0.22475)/2}  2760n {0.9+(-0.22475)/2}  2761n {0.9+(+0.22475)/2}  2960n {0.9+(+0.22475)/2}
+ 2961n {0.9+(-0.18296)/2}  3160n {0.9+(-0.18296)/2}  3161n {0.9+(+0.18370)/2}  3360n {0.9+(+0.18370)/2}
+ 3361n {0.9+(-0.10963)/2}  3560n {0.9+(-0.10963)/2}  3561n {0.9+(+0.11037)/2}  3760n {0.9+(+0.11037)/2}
+ 3761n {0.9+(-0.03630)/2}  3960n {0.9+(-0.03630)/2}  3961n {0.9+(+0.03704)/2}
+ )
vinn innd 0 pwl(
+ 0 {0.9-(-0.54963)/2}  1160n {0.9-(-0.54963)/2}  1161n {0.9-(+0.55037)/2}  1360n {0.9-(+0.55037)/2}
+ 1361n {0.9-(-0.47630)/2}  1560n {0.9-(-0.47630)/2}  1561n {0.9-(+0.47704)/2}  1760n {0.9-(+0.47704)/2}
+ 1761n {0.9-(-0.40296)/2}  1960n {0.9-(-0.40296)/2}  1961n {0.9-(+0.40370)/2}  2160n {0.9-(+0.40370)/2}
+ 2161n {0.9-(-0.32963)/2}  2360n {0.9-(-0.32963)/2}  2361n {0.9-(+0.33037)/2}  2560n {0.9-(+0.33037)/2}
+ 2561n {0.9-(-0.22475)/2}  2760n {0.9-(-0.22475)/2}  2761n {0.9-(+0.22475)/2}  2960n {0.9-(+0.22475)/2}
+ 2961n {0.9-(-0.18296)/2}  3160n {0.9-(-0.18296)/2}  3161n {0.9-(+0.18370)/2}  3360n {0.9-(+0.18370)/2}
+ 3361n {0.9-(-0.10963)/2}  3560n {0.9-(-0.10963)/2}  3561n {0.9-(+0.11037)/2}  3760n {0.9-(+0.11037)/2}
+ 3761n {0.9-(-0.03630)/2}  3960n {0.9-(-0.03630)/2}  3961n {0.9-(+0.03704)/2}
+ )

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Gear integration, because at the default trapezoidal rule a StrongARM
* can resolve the wrong way far from its threshold. With it the codes of
* the converted levels equal those of a reference run at reltol 1e-4
* (ff_hot, failures 4.6 and 5.7).
.option klu method=gear

* The controller's code of the last level is read at the falling edge at 5.31 us
.tran 0.25n 5.32u 0 2n
.save v(clk) v(inp) v(inn) v(vdda) v(refp_in) v(refn_in) i(vvdda) i(vsource)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8) v(raw9)
+ v(raw10) v(raw11) v(raw12) v(raw13) v(raw14) v(raw15) v(raw16) v(raw17) v(raw18)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid)

.control
set wr_singlescale
set wr_vecnames

* d_cosim opens ctrl.vvp only when the run starts, so it is built here into
* the run folder. A missing image hangs the run instead of failing it, so a
* failed build stops ngspice.
set built = `iverilog -g2012 -o ctrl.vvp -s yamrefpipe_ctrl_loop $ROOT/rtl/yamrefpipe_ctrl.sv $ROOT/benches/ctrl_loop.sv 2>ctrl_build.log && echo yes || echo no`
if $built eq no
  echo "the controller did not build, see ctrl_build.log"
  quit 1
end

* ngspice lowers trtol to 1 in a deck with XSPICE devices. The run keeps
* the default of 7, under which gear integration was checked against a
* reltol 1e-4 reference (failure 4.6).
set xtrtol=7

run
* analysis and expansion times stay in the log
rusage all
meas tran qvdda   integ i(vvdda)   from=1.01u to=5.01u
meas tran qsource integ i(vsource) from=1.01u to=5.01u
meas tran vddmean avg v(vdda) from=1.01u to=5.01u
let vrefin = v(refp_in) - v(refn_in)
meas tran vref avg vrefin from=1.01u to=5.01u
echo "qvdda $&qvdda" > supply.txt
echo "qsource $&qsource" >> supply.txt
echo "window 4e-6" >> supply.txt
echo "first 5" >> supply.txt
echo "levels 16" >> supply.txt
echo "vdd $&vddmean" >> supply.txt
echo "vref $&vref" >> supply.txt
let vind = v(inp) - v(inn)
linearize v(clk) vind v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8)
+ v(raw9) v(raw10) v(raw11) v(raw12) v(raw13) v(raw14) v(raw15) v(raw16) v(raw17) v(raw18)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid)
wrdata adc.txt v(clk) vind v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8)
+ v(raw9) v(raw10) v(raw11) v(raw12) v(raw13) v(raw14) v(raw15) v(raw16) v(raw17) v(raw18)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid)
.endc

.end
