yamrefpipe adc: sixteen DC levels, trims at mid-code
* ============================================================================
* adc.sp   whole converter, sixteen held levels
* ============================================================================

.include ../top/adc_core.sp
.include trimdrive.sp
.include ibias_source.sp
.include converter.sp

.param period=200n trim1=64 trim2=64

* ----------------------------------------------------------------------------
* Power-down and input, levels change in the middle of phi2
* ----------------------------------------------------------------------------

vpd  pdd  0 0
vpdb pdbd 0 {vdd}
vinp inpd 0 pwl(
+ 0 {0.9+(-0.54963)/2}  960n {0.9+(-0.54963)/2}  961n {0.9+(-0.47630)/2}  1360n {0.9+(-0.47630)/2}
+ 1361n {0.9+(-0.40296)/2}  1760n {0.9+(-0.40296)/2}  1761n {0.9+(-0.32963)/2}  2160n {0.9+(-0.32963)/2}
+ 2161n {0.9+(-0.25630)/2}  2560n {0.9+(-0.25630)/2}  2561n {0.9+(-0.18296)/2}  2960n {0.9+(-0.18296)/2}
+ 2961n {0.9+(-0.10963)/2}  3360n {0.9+(-0.10963)/2}  3361n {0.9+(-0.03630)/2}  3760n {0.9+(-0.03630)/2}
+ 3761n {0.9+(0.03704)/2}  4160n {0.9+(0.03704)/2}  4161n {0.9+(0.11037)/2}  4560n {0.9+(0.11037)/2}
+ 4561n {0.9+(0.18370)/2}  4960n {0.9+(0.18370)/2}  4961n {0.9+(0.25704)/2}  5360n {0.9+(0.25704)/2}
+ 5361n {0.9+(0.33037)/2}  5760n {0.9+(0.33037)/2}  5761n {0.9+(0.40370)/2}  6160n {0.9+(0.40370)/2}
+ 6161n {0.9+(0.47704)/2}  6560n {0.9+(0.47704)/2}  6561n {0.9+(0.55037)/2}
+ )
vinn innd 0 pwl(
+ 0 {0.9-(-0.54963)/2}  960n {0.9-(-0.54963)/2}  961n {0.9-(-0.47630)/2}  1360n {0.9-(-0.47630)/2}
+ 1361n {0.9-(-0.40296)/2}  1760n {0.9-(-0.40296)/2}  1761n {0.9-(-0.32963)/2}  2160n {0.9-(-0.32963)/2}
+ 2161n {0.9-(-0.25630)/2}  2560n {0.9-(-0.25630)/2}  2561n {0.9-(-0.18296)/2}  2960n {0.9-(-0.18296)/2}
+ 2961n {0.9-(-0.10963)/2}  3360n {0.9-(-0.10963)/2}  3361n {0.9-(-0.03630)/2}  3760n {0.9-(-0.03630)/2}
+ 3761n {0.9-(0.03704)/2}  4160n {0.9-(0.03704)/2}  4161n {0.9-(0.11037)/2}  4560n {0.9-(0.11037)/2}
+ 4561n {0.9-(0.18370)/2}  4960n {0.9-(0.18370)/2}  4961n {0.9-(0.25704)/2}  5360n {0.9-(0.25704)/2}
+ 5361n {0.9-(0.33037)/2}  5760n {0.9-(0.33037)/2}  5761n {0.9-(0.40370)/2}  6160n {0.9-(0.40370)/2}
+ 6161n {0.9-(0.47704)/2}  6560n {0.9-(0.47704)/2}  6561n {0.9-(0.55037)/2}
+ )

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* KLU and a 2 ns step limit keep the whole converter near 20 CPU-minutes.
.option klu
.tran 0.25n 8.3u 0 2n
.save v(clk) v(inp) v(inn) v(vdda) i(vvdda) i(vsource)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8) v(raw9)
+ v(raw10) v(raw11) v(raw12) v(raw13) v(raw14) v(raw15) v(raw16) v(raw17) v(raw18)

.control
set wr_singlescale
set wr_vecnames
run
* analysis and expansion times stay in the log
rusage all
meas tran qvdda   integ i(vvdda)   from=1.01u to=7.01u
meas tran qsource integ i(vsource) from=1.01u to=7.01u
meas tran vddmean avg v(vdda) from=1.01u to=7.01u
echo "qvdda $&qvdda" > supply.txt
echo "qsource $&qsource" >> supply.txt
echo "window 6e-6" >> supply.txt
echo "vdd $&vddmean" >> supply.txt
let vind = v(inp) - v(inn)
linearize v(clk) vind v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8)
+ v(raw9) v(raw10) v(raw11) v(raw12) v(raw13) v(raw14) v(raw15) v(raw16) v(raw17) v(raw18)
wrdata adc.txt v(clk) vind v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8)
+ v(raw9) v(raw10) v(raw11) v(raw12) v(raw13) v(raw14) v(raw15) v(raw16) v(raw17) v(raw18)
.endc

.end
