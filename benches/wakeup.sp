* ============================================================================
* wakeup.sp   wake-up run of the whole converter
* ============================================================================

.include ../top/adc_core.sp
.include trimdrive.sp
.include ibias_source.sp
.include converter.sp

.param period=200n trim1=98 trim2=30

* ----------------------------------------------------------------------------
* Power-down released 10 ns after a rising clock edge, input at +0.9 of full scale
* ----------------------------------------------------------------------------

* The trims are loaded through trim_load at the rising edge at 210 ns, while
* pd is high, as the system restores them from its store.
vpd   pdd   0 pwl(0 {vdd} 420n {vdd} 421n 0)
vpdb  pdbd  0 pwl(0 0 420n 0 421n {vdd})
vload loadd 0 pwl(0 0 160n 0 161n {vdd} 260n {vdd} 261n 0)
vinp inpd 0 {0.9 + 0.54/2}
vinn innd 0 {0.9 - 0.54/2}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Gear integration, because at the default trapezoidal rule a StrongARM
* can resolve the wrong way far from its threshold. With it the codes of
* the converted levels equal those of a reference run at reltol 1e-4
* (ff_hot, failures 4.6 and 5.7).
.option klu method=gear

* The run ends 26 clocks after release, which holds the 20-clock limit and
* the five codes that set the final value.
.tran 0.25n 5.6u 0 2n
.save v(clk) v(pd) v(vdda)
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
meas tran vddmean avg v(vdda) from=0 to=5.6u
echo "vdd $&vddmean" > supply.txt
echo "period 200e-9" >> supply.txt
linearize v(clk) v(pd) v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8)
+ v(raw9) v(raw10) v(raw11) v(raw12) v(raw13) v(raw14) v(raw15) v(raw16) v(raw17) v(raw18)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid)
wrdata wake.txt v(clk) v(pd) v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8)
+ v(raw9) v(raw10) v(raw11) v(raw12) v(raw13) v(raw14) v(raw15) v(raw16) v(raw17) v(raw18)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid)
.endc

.end
