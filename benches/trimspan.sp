yamrefpipe trimspan: DAC steps of stages 1 and 2 at trim codes 0, 64 and 127
* ============================================================================
* trimspan.sp   forced pairs at three trim codes, one load
* ============================================================================

.include trimdrive.sp
.include ibias_source.sp
.include calstages.sp

.param period=200n code1=64 code2=64 calstart=2

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The steps' truncation tolerance is loosened to 20, which cut the
* timepoints by 30% and moved no figure by more than 0.001%.
.options klu reltol=1e-4 trtol=20
.tran 0.1n 1.02u 0 1n
.save v(clk) v(o1p) v(o1n) v(o2p) v(o2n) v(d1p) v(d1n) v(d2p) v(d2n) v(refp3) v(refn3) v(vdda)

.control
set wr_singlescale
set wr_vecnames
run
rusage all
let vrefbev = v(refp3) - v(refn3)
meas tran vrefbe  avg vrefbev from=0.5u to=1u
meas tran vddmean avg v(vdda) from=0.5u to=1u
echo "vdd $&vddmean"  > cal.txt
echo "vref_be $&vrefbe" >> cal.txt
echo "calstart 2"       >> cal.txt
set level = $&vddmean
let residue1 = v(o1p) - v(o1n)
let residue2 = v(o2p) - v(o2n)
linearize v(clk) residue1 residue2 v(d1p) v(d1n) v(d2p) v(d2n)
wrdata code64.txt v(clk) residue1 residue2 v(d1p) v(d1n) v(d2p) v(d2n)

* The trim lines are driven by sources that are altered in place, which
* avoids a second expansion of the netlist for each code.
let line = 0
while line < 64
  alter v.xtrimdrive1.v$&line dc = 0
  alter v.xtrimdrive2.v$&line dc = 0
  let line = line + 1
end
tran 0.1n 1.02u 0 1n
let residue1 = v(o1p) - v(o1n)
let residue2 = v(o2p) - v(o2n)
linearize v(clk) residue1 residue2 v(d1p) v(d1n) v(d2p) v(d2n)
wrdata code0.txt v(clk) residue1 residue2 v(d1p) v(d1n) v(d2p) v(d2n)

let line = 0
while line < 127
  alter v.xtrimdrive1.v$&line dc = $level
  alter v.xtrimdrive2.v$&line dc = $level
  let line = line + 1
end
tran 0.1n 1.02u 0 1n
let residue1 = v(o1p) - v(o1n)
let residue2 = v(o2p) - v(o2n)
linearize v(clk) residue1 residue2 v(d1p) v(d1n) v(d2p) v(d2n)
wrdata code127.txt v(clk) residue1 residue2 v(d1p) v(d1n) v(d2p) v(d2n)
rusage all
.endc

.end
