clock generator timing and power-down
* ============================================================================
* clock.sp   clkgen phases, strobes and power-down gating
* ============================================================================

.param half = {vdd/2}
.csparam half = {vdd/2}

* ----------------------------------------------------------------------------
* Supply and stimuli
* ----------------------------------------------------------------------------
vvdda vdda 0 {vdd}
vvssa vssa 0 0

* pd is asserted at 410 ns, while phi1 is high, and released at 810 ns.
vclk clksrc 0 pulse(0 {vdd} 0 0.5n 0.5n 99.5n 200n)
rclk clksrc clk 50
vpd  pdsrc 0 pwl(0 0 410n 0 410.5n {vdd} 810n {vdd} 810.5n 0)
rpd  pdsrc pd 50

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb st1 st2 vdda vssa clkgen

* Switch gates of four MDACs on every phase line, eleven comparators a strobe.
cl1   phi1   vssa 2p
cl1b  phi1b  vssa 2p
cl1e  phi1e  vssa 2p
cl1eb phi1eb vssa 2p
cl2   phi2   vssa 2p
cl2b  phi2b  vssa 2p
cl2e  phi2e  vssa 2p
cl2eb phi2eb vssa 2p
cls1  st1    vssa 0.2p
cls2  st2    vssa 0.2p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 0.1n 1000n
.save v(clk) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b) v(phi2e) v(phi2eb) v(st1) v(st2) i(vvdda)

.control
run

* Edges in the period from 200 ns
meas tran clk_rise  when v(clk)=half    rise=1 td=190n
meas tran clk_fall  when v(clk)=half    fall=1 td=190n
meas tran p1_rise   when v(phi1)=half   rise=1 td=190n
meas tran p1_fall   when v(phi1)=half   fall=1 td=190n
meas tran p1b_fall  when v(phi1b)=half  fall=1 td=190n
meas tran p1b_rise  when v(phi1b)=half  rise=1 td=190n
meas tran p1e_rise  when v(phi1e)=half  rise=1 td=190n
meas tran p1e_fall  when v(phi1e)=half  fall=1 td=190n
meas tran p1eb_fall when v(phi1eb)=half fall=1 td=190n
meas tran p1eb_rise when v(phi1eb)=half rise=1 td=190n
meas tran p2_rise   when v(phi2)=half   rise=1 td=290n
meas tran p2_fall   when v(phi2)=half   fall=1 td=290n
meas tran p2b_fall  when v(phi2b)=half  fall=1 td=290n
meas tran p2b_rise  when v(phi2b)=half  rise=1 td=290n
meas tran p2e_rise  when v(phi2e)=half  rise=1 td=290n
meas tran p2e_fall  when v(phi2e)=half  fall=1 td=290n
meas tran p2eb_fall when v(phi2eb)=half fall=1 td=290n
meas tran p2eb_rise when v(phi2eb)=half rise=1 td=290n
meas tran s1_rise   when v(st1)=half    rise=1 td=290n
meas tran s1_fall   when v(st1)=half    fall=1 td=290n
meas tran s2_rise   when v(st2)=half    rise=1 td=190n
meas tran s2_fall   when v(st2)=half    fall=1 td=190n
meas tran p1_next   when v(phi1)=half   rise=1 td=390n
meas tran p1b_next  when v(phi1b)=half  fall=1 td=390n

meas tran s2_next   when v(st2)=half    rise=1 td=390n

meas tran i_run avg i(vvdda) from=0 to=400n
meas tran i_pd  avg i(vvdda) from=500n to=800n

* Phase timing in ns against clk rising
let t0 = clk_rise
let phi1_rise_ns   = (p1_rise - t0)/1n
let phi1_fall_ns   = (p1_fall - t0)/1n
let phi1e_rise_ns  = (p1e_rise - t0)/1n
let phi1e_fall_ns  = (p1e_fall - t0)/1n
let phi1b_fall_ns  = (p1b_fall - t0)/1n
let phi1b_rise_ns  = (p1b_rise - t0)/1n
let phi1eb_fall_ns = (p1eb_fall - t0)/1n
let phi1eb_rise_ns = (p1eb_rise - t0)/1n
let phi2_rise_ns   = (p2_rise - t0)/1n
let phi2_fall_ns   = (p2_fall - t0)/1n
let phi2e_rise_ns  = (p2e_rise - t0)/1n
let phi2e_fall_ns  = (p2e_fall - t0)/1n
let phi2b_fall_ns  = (p2b_fall - t0)/1n
let phi2b_rise_ns  = (p2b_rise - t0)/1n
let phi2eb_fall_ns = (p2eb_fall - t0)/1n
let phi2eb_rise_ns = (p2eb_rise - t0)/1n
let st1_rise_ns    = (s1_rise - t0)/1n
let st1_fall_ns    = (s1_fall - t0)/1n
let st2_rise_ns    = (s2_rise - t0)/1n
let st2_fall_ns    = (s2_fall - t0)/1n
let clk_fall_ns    = (clk_fall - t0)/1n
print clk_fall_ns phi1_rise_ns phi1_fall_ns phi1b_fall_ns phi1b_rise_ns
print phi1e_rise_ns phi1e_fall_ns phi1eb_fall_ns phi1eb_rise_ns
print phi2_rise_ns phi2_fall_ns phi2b_fall_ns phi2b_rise_ns
print phi2e_rise_ns phi2e_fall_ns phi2eb_fall_ns phi2eb_rise_ns
print st1_rise_ns st1_fall_ns st2_rise_ns st2_fall_ns

* Figures
* A transmission gate is on while either of its gates is, so each phase
* ends at the later edge of the pair and starts at the earlier one.
let end1   = (p1_fall + p1b_rise + abs(p1_fall - p1b_rise))/2
let start1 = (p1_next + p1b_next - abs(p1_next - p1b_next))/2
let end2   = (p2_fall + p2b_rise + abs(p2_fall - p2b_rise))/2
let start2 = (p2_rise + p2b_fall - abs(p2_rise - p2b_fall))/2
let end1e  = (p1e_fall + p1eb_rise + abs(p1e_fall - p1eb_rise))/2
let end2e  = (p2e_fall + p2eb_rise + abs(p2e_fall - p2eb_rise))/2
let gap1   = start2 - end1
let gap2   = start1 - end2
let lead1  = (p1_fall + p1b_rise - abs(p1_fall - p1b_rise))/2 - end1e
let lead2  = (p2_fall + p2b_rise - abs(p2_fall - p2b_rise))/2 - end2e
let lag1   = s1_rise - p1e_fall
let lag2   = s2_next - p2e_fall
let nonoverlap_ns = (gap1 + gap2 - abs(gap1 - gap2))/2/1n
let early_ns      = (lead1 + lead2 - abs(lead1 - lead2))/2/1n
let strobe_lag_ns = (lag1 + lag2 - abs(lag1 - lag2))/2/1n
print nonoverlap_ns early_ns strobe_lag_ns

* Output edges while pd is high, from 500 to 800 ns
let count = 0
let window = (time gt 500n) * (time lt 800n)
let npoint = length(time)
foreach node phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb st1 st2
  let level = v($node) gt half
  let change = abs(level[1,npoint-1] - level[0,npoint-2]) * window[1,npoint-1]
  let count = count + mean(change) * (npoint-1)
end
let pd_edges = count

* Rest levels in power-down, phases and strobes low, complements high
let pd_rest_errors = 0
foreach node phi1 phi1e phi2 phi2e st1 st2
  meas tran level find v($node) at=700n
  let pd_rest_errors = pd_rest_errors + (level gt half)
end
foreach node phi1b phi1eb phi2b phi2eb
  meas tran level find v($node) at=700n
  let pd_rest_errors = pd_rest_errors + (level lt half)
end
let pd_current_ua = abs(i_pd)/1u
let run_current_ua = abs(i_run)/1u
print pd_edges pd_rest_errors pd_current_ua run_current_ua
.endc

.end
