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

vpd  pdd  0 pwl(0 {vdd} 420n {vdd} 421n 0)
vpdb pdbd 0 pwl(0 0 420n 0 421n {vdd})
vinp inpd 0 {0.9 + 0.54/2}
vinn innd 0 {0.9 - 0.54/2}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Gear integration, because at the default trapezoidal rule a StrongARM
* can resolve the wrong way far from its threshold. With it no decision of
* a converted level differs from a reference run at reltol 1e-4 (ff_hot).
.option klu method=gear
.tran 0.25n 6.6u 0 2n
.save v(clk) v(pd) v(vdda)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8) v(raw9)
+ v(raw10) v(raw11) v(raw12) v(raw13) v(raw14) v(raw15) v(raw16) v(raw17) v(raw18)

.control
set wr_singlescale
set wr_vecnames
run
* analysis and expansion times stay in the log
rusage all
meas tran vddmean avg v(vdda) from=0 to=6.6u
echo "vdd $&vddmean" > supply.txt
echo "period 200e-9" >> supply.txt
linearize v(clk) v(pd) v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8)
+ v(raw9) v(raw10) v(raw11) v(raw12) v(raw13) v(raw14) v(raw15) v(raw16) v(raw17) v(raw18)
wrdata wake.txt v(clk) v(pd) v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8)
+ v(raw9) v(raw10) v(raw11) v(raw12) v(raw13) v(raw14) v(raw15) v(raw16) v(raw17) v(raw18)
.endc

.end
