yamrefpipe dacstep: untrimmed DAC steps and dither of stages 1 and 2
* ============================================================================
* dacstep.sp   forced pairs and dither at trim code 64
* ============================================================================

.include trimdrive.sp
.include ibias_source.sp
.include calstages.sp

.param period=200n code1=64 code2=64 calstart=2

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The summing nodes hold charge to 0.1 mV, so Newton's tolerance is a tenth
* of the default, as in the residue bench.
* The steps' truncation tolerance is loosened to 20, which cut the
* timepoints by 30% and moved no figure by more than 0.001%.
.options klu reltol=1e-4 trtol=20
.tran 0.1n 1.32u 0 1n
.save v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(d1p) v(d1n) v(d2p) v(d2n) v(refp3) v(refn3) v(vdda)

.control
set wr_singlescale
set wr_vecnames
run
rusage all
let vrefbev = v(refp3) - v(refn3)
meas tran vrefbe  avg vrefbev from=0.5u to=1.3u
meas tran vddmean avg v(vdda) from=0.5u to=1.3u
echo "vdd $&vddmean"  > cal.txt
echo "vref_be $&vrefbe" >> cal.txt
echo "calstart 2"       >> cal.txt
let residue1 = v(o1p) - v(o1n)
let residue2 = v(o2p) - v(o2n)
linearize v(clk) residue1 residue2 v(d1p) v(d1n) v(d2p) v(d2n)
wrdata code64.txt v(clk) residue1 residue2 v(d1p) v(d1n) v(d2p) v(d2n)
.endc

.end
