# yamrefpipe

yamrefpipe is a 10-bit, 5 MS/s fully differential pipelined ADC hard macro
on SKY130 1.8 V devices, made for a wearable bioimpedance-spectroscopy chip.
Eight 1.5-bit stages and a 2-bit flash resolve the input, which stage 1
samples directly through bootstrapped switches onto the bottom plates of its
capacitors. Stages 1 and 2 are calibrated by trimming their own references
with 7-bit thermometer DACs, so the digital correction adds the raw decisions
with fixed binary weights. Each stage uses a single-stage folded-cascode OTA,
because only the straightness of the residue matters.

This release holds every analog block as transistors, the whole converter
core, the stage-1 MDAC drawn with a gdstk script (clean in Magic and
netgen, and simulated from its extraction in every bench that holds it),
the SystemVerilog controller that aligns the codes and runs the
calibration, and a Python model of the errors and noise that takes its
parameters from short block runs at each corner and seed. The controller
runs in the whole-converter benches through ngspice's d_cosim and goes
through the kit's stock OpenROAD flow. The datasheet is
`doc/datasheet.rst`.

## 1. Block diagram

The signal path and the reference domains are shown below.

```
 inp/inn --bootsw--+-- mdac1 ---- mdac2 ---- mdacbe x6 ---- flash2
                   |   subadc     subadc     subadc x6        |
                   |     |          |           |             |
                   +-----+---- raw[18:0], odd stages and flash captured at clk rising,
                                          even stages at clk falling
 refp_in/refn_in/cm_in --> refbuf 1 (trimdac 1) | refbuf 2 (trimdac 2) | refbuf 3
 ibias --> bias          clk, pd --> clkgen (phases, early phases, strobes)
```

The cells are listed in the next table. Each is one SPICE file in `cells/`,
and `top/adc_core.sp` joins them. The stage-1 MDAC, with its OTA and
bootstrapped switches, is also drawn by `layout/mdac1.py`.

| Cell      | Contents                                                        |
|-----------|-----------------------------------------------------------------|
| bootsw    | constant-Vgs NMOS sampling switch                                |
| ota1, ota | folded-cascode OTA with switched-capacitor CMFB (ota scaled)     |
| mdac1     | stage-1 MDAC, 2 x 250 fF units for C1 and C2, cal and dither     |
| mdac2     | stage-2 MDAC, 125 fF units, cal and dither                       |
| mdacbe    | stages 3 to 8, C1 = C2 = 125 fF                                  |
| strongarm | dual-input StrongARM latch with SR output latch                  |
| subadc    | two comparators at +-Vref/4, forced decisions, DAC drivers       |
| flash2    | three comparators at 0 and +-Vref/2                              |
| trimdac   | 127 unit current cells steered by thermometer lines              |
| refbuf    | FVF reference buffers, replica servo, MIM decoupling, tap ladder |
| clkgen    | input gating by pd, non-overlapping phases, strobes              |
| bias      | mirrors from ibias, pd clamp of the pin                          |

The drawn stage-1 MDAC is shown below (`doc/mdac1_layout.png`, generated
by `tools/layout_png.py` from `build/layout/mdac1.gds`). Its 250 fF units
form a common-centroid row inside a ring of dummy units, the OTA input
pair is interdigitated with dummy fingers at both ends, and the
summing-node routes of the two sides are mirror images.

![stage-1 MDAC layout](doc/mdac1_layout.png)

## 2. Results

The figures below come from the clean-clone CI run of 2026-12-22 on commit
a1f7aa4 (both `signoff run`s inside `.ci/run`). In every bench the stage-1
MDAC is simulated from its extracted layout (capacitance only) and every
other cell from its schematic with estimated wire loads. The
whole-converter benches run the controller's RTL through d_cosim. The full
datasheet, with every figure at every corner, is `doc/datasheet.rst`.

The first table holds the transistor rows of the specification and of the
project at the three corners.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt | adc.error_lsb | at most 2 LSB | 0.72 | | |
| function | adc.error_lsb | at most 4 LSB | 0.72 | 0.84 | 0.91 |
| power | adc.power_mw | at most 8 mW | 1.84 | | |
| pd_current | powerdown.current_ua | at most 5 uA | | | 0.37 |
| pd_pin | powerdown.pin_excursion_mv | at most 100 mV | | | 0 |
| wake | wake.clocks | at most 20 | 11 | 13 | 11 |
| residue (drawn block) | residue.error_mv | at most 1.2 mV | 0.071 | 0.185 | 0.0047 |
| settling (drawn block) | residue.settle_error_pct | at most 0.01% | 0.0072 | 0.0068 | 0.0040 |
| switch_voltage (drawn block) | stress.device_v | at most 1.95 V | 1.83 | 1.84 | 1.92 |
| ota1_pm, ota1_pm_drawn | loop.pm1_deg | at least 60 deg | 90.0 | 95.1 | 88.9 |
| ota2_pm | loop.pm2_deg | at least 60 deg | 88.9 | 91.5 | 88.0 |
| otabe_pm | loop.pmbe_deg | at least 60 deg | 89.0 | 90.7 | 88.6 |
| ota_cm_pm | loop.cm_pm_deg | at least 60 deg | 98.8 | 100.5 | 97.6 |
| loop_gain_be | loop.gainbe_db | at least 52 dB | 53.95 | 53.64 | 53.01 |
| refbuf_pm | refbuf.pm_deg | at least 60 deg | 73.6 | 71.3 | 72.8 |
| boot_start | startup.boot_clocks | at most 10 | 1 | 2 | 1 |
| cm_start | startup.cm_clocks | at most 10 | 5 | 5 | 5 |
| trim_span | trimspan.trim_span_pct | at least 2.0% | 7.79 | 6.49 | 9.11 |
| trim_span2 | trimspan.trim_span2_pct | at least 2.0% | 7.79 | 6.49 | 9.11 |
| dither_span | dacstep.dither_lsb | at least 1 LSB | 14.7 | 15.3 | 14.1 |
| dither_span2 | dacstep.dither2_lsb | at least 1 LSB | 14.5 | 15.0 | 14.0 |
| capture_margin | adc.margin_ns | at least 40 ns | 97.6 | 96.8 | 98.0 |
| wake_capture_margin | wake.margin_ns | at least 40 ns | 96.0 | 96.8 | 96.3 |

The model, the controller and the flow give the next rows. The model rows
with seeds give the worst of 8 seeds at each corner; the nominal runs meet
every one of them.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sndr (8 seeds) | model.sndr_db | at least 56 dB | 58.3 | 52.0 (not met) | 59.2 |
| inl (8 seeds) | model.inl_lsb | at most 1.0 LSB | 0.58 | 1.74 (not met) | 0.47 |
| convergence (8 seeds) | model.conversions | at most 16384 | 4952 | not reached in 2 | 4490 |
| inl_nominal | model.inl_lsb | at most 1.0 LSB | 0.37 | | |
| model_agreement | model.gain_error_pct | at most 0.1% | 0.0046 | 0.0070 | 0.0004 |
| dac_step1_mismatch (8 seeds) | model.step1_untrimmed_pct | at most 1.5% | 4.32 | 4.61 | 4.08 (not met) |
| dac_step2_mismatch (8 seeds) | model.step2_untrimmed_pct | at most 1.5% | 7.54 | 7.76 | 7.52 (not met) |
| ctrl_bench | ctrl.failures | 0 | 0 | | |
| ctrl_reset | ctrl.unknown_outputs | 0 | 0 | | |
| flow_slack_slow | flow.slack_slow_ns | at least 0 ns | 0.89 | | |
| flow_slack_fast | flow.slack_fast_ns | at least 0 ns | 0.28 | | |
| flow_violations | flow.violations | 0 | 0 | | |

In the nominal runs the model gives 59.4 to 59.9 dB of SNDR and 0.18 to
0.46 LSB of INL after calibration, with 163 to 210 uV rms of
input-referred thermal noise (an estimate from .noise). In 22 of the 24
seeds the references stay inside the trim span, and calibration takes
them from 2.7 to 7.5 LSB of INL at mid-code trims to at most 0.58 LSB
within 2978 to 4952 idle conversions. In seeds 2 and 6 at ss_cold a trim
code stops at 0 (section 5).

The remaining mismatch rows run 8 fixed seeds at tt on their block
benches.

| Row | Figure | Limit | Seeds | Worst seed |
|---|---|---|---|---|
| comparator_mismatch | comparator.comparator_error_mv | at most 70 mV | 5 to 35 | 7 and 8 |
| reference_mismatch | refbuf.domain_error_pct | at most 0.7% | 1.00 to 4.31 (not met) | 3 |

The adc bench also prints the offset and gain error of the sixteen codes
against the ideal transfer from its own reference inputs: -0.03, -0.09
and 0.16 LSB of offset and -0.38%, -1.00% and 0.02% of gain at tt, ss_cold
and ff_hot. The controller's codes agreed with a Python alignment of the
same raw bits in every adc and wake run. At mid-code the stage-1 DAC step
is 257.2 LSB of the back end at tt, and trim codes 0 and 127 move it to
236.7 and 277.2 LSB (trimspan bench), about 0.12% a code.

The drawn stage-1 MDAC passes DRC in the kit's KLayout deck and in Magic's
full rules, and LVS in netgen (496 devices, 26 ports), in 264.6 x 220.7 um
(58387 um2 by signoff's count). Its rows are met with mdac1 extracted, and
they stand in `signoff/pending` only because their benches also hold cells
that are not drawn (section 5).

## 3. Use

The tools below must be on the path: `signoff` (the project's sign-off
command), ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130A kit under
`$PDK_ROOT`, GNU make and Python 3 with the packages of `requirements.txt`
(NumPy, pytest, gdstk, and Matplotlib for the datasheet plots). Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failure
stands in `signoff/pending`.

The main job converts sixteen DC levels through the whole converter at the
typical corner and prints each level with its code when it ends:

    make adc

`make adc` prints nothing while ngspice runs, which takes about 21 minutes
on one core of this machine. The tests (the measurement tests, both
sign-off runs side by side, and the list of open items) run with:

    make test

The controller's self-checking bench and reset test run in Icarus with
`python3 -m yamrefpipe.ctrlbench` (about half a minute), and `make flow`
takes the controller through the stock OpenROAD flow on sky130hd (about 4
minutes). The model bench runs with `make bench BENCH=model`, and
`python3 tools/datasheet_plots.py` regenerates the datasheet's plots from
the block tables that a sign-off run leaves in `build/signoff`.

`make layout` writes `build/layout/mdac1.gds` (Magic's device generators
run on the first call, and `make adc` and `make bench` call it first), `make bench BENCH=loop CORNER=ss_cold` runs one
bench at one corner, `make crossings` runs the block benches at the
crossing corners (section 4), and `make gmid` writes the gm/ID tables that
the devices were sized from.

## 4. Verification

Two configurations are signed off in CI. `signoff/yamrefpipe.toml` (kind
models) holds every locked row but the residue, the project's own rows,
the mismatch rows, the model bench, the controller's bench and its flow.
`signoff/mdac1.toml` (kind analog) holds the drawn stage-1 MDAC with DRC,
LVS and extraction, the locked residue row, and the project's rows on the
drawn block (settling, the switch device voltage and the stage-1 phase
margin). Every bench runs at
tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, high R and C) and ff_hot (ff,
1.9 V, 70 C, low R and C), except the powerdown bench (ff_hot only), the
adc bench's power row (tt only), the block mismatch rows (8 fixed seeds at
tt), and the controller and flow benches, which no corner reaches. The
model bench runs 27 times: 8 seeds and the nominal run at each corner. In
both configurations mdac1 is simulated from its extraction and every other
cell from its schematic. The residue bench steps 39 DC levels, one a clock,
and reads stage 1 at the fall of stage 2's phi2e, which is the value stage
2 keeps; each comparator segment gets its own line. The stress bench drives
a full-scale input with each leg at both ends of its range through 100 ohm
a side and prints the largest |VGS|, |VGD| and |VDS| of every 1.8 V device
in the six bootstrapped switches.

The model bench (`yamrefpipe/blockruns.py` with the decks in
`benches/model/`, then `yamrefpipe/model.py`) runs short decks through the
cells of each corner and seed: the reference domains at trim codes 0, 64
and 127, every comparator's threshold from its taps and input devices, the
transfer of each stage type in amplification with forced decisions, the
capacitors read from the netlist, .noise of the stage-1 sampling network
and of each OTA, and a -1 dBFS sine sampled through the bootstrapped
switches of the extracted mdac1. The nominal run adds a residue transient
of the extracted mdac1 at reltol 1e-4, against which the model's stage-1
gain equation is compared. The model then runs the calibration clock by
clock through the controller's cycle reference (`yamrefpipe/controller.py`,
which the RTL bench checks against the RTL) and computes INL from a
noiseless ramp and SNDR from a coherent 4096-point FFT with seeded noise.

The controller (`rtl/yamrefpipe_ctrl.sv`) has a self-checking Icarus bench
around vectors that the model's ideal converter writes (alignment of raw
words, calibration from both sides of the weight, saturation, pd in the
middle of a window for 5 and 10000 clocks, cal_start in power-down and
while converting, rst_n in a calibration, trim load in power-down) and a
reset test that counts every unknown output. `flow/run.sh` takes it
through the stock OpenROAD flow on sky130hd with the slow and fast Liberty,
a 5% derate and the interface delays of both clock edges.

The clean-clone CI run of commit a1f7aa4 took 86 minutes on eight cores
with an empty HOME, against the 60 aimed at. Its models configuration took
72 minutes for its benches and 12 for its fault phase, and the drawn
block's configuration 69 minutes, side by side. Both ended with SIGNOFF
OPEN, and every planted fault was caught. signoff starts the benches in
the order of the rows in the locked limits file, so the whole-converter
runs go first. In the fault phase the CMFB fault reruns the start-up bench
at three corners on two cores. The time of each bench run is given below
in minutes. Where a bench prints ngspice's own analysis time (adc, wake,
powerdown, residue, stress, dacstep, trimspan) that is given; the model
bench gives the sum of its decks' CPU times, and the others the wall time.
Seven to nine runs shared the eight cores. The target is the plan's CPU
time a run; the stress bench has none in the plan.

| Bench | Target | tt | ss_cold | ff_hot | Seeds |
|---|---|---|---|---|---|
| adc (with d_cosim) | 20 | 32.0 | 33.9 | 30.7 | |
| wake (with d_cosim) | 20 | 28.9 | 30.5 | 27.3 | |
| powerdown | 2 | | | 2.2 | |
| residue (drawn block) | 12 | 37.1 | 37.9 | 31.0 | |
| stress (drawn block) | | 5.8 | 6.0 | 5.5 | |
| dacstep | 3.5 | 5.2 | 6.1 | 4.9 | |
| trimspan | 6 | 17.8 | 16.2 | 15.1 | |
| startup | 2 | 9.4 | 9.4 | 8.9 | |
| loop (each configuration) | 1.5 | 0.6 | 1.2 | 1.5 | |
| refbuf | 1.5 | 0.4 | 0.4 | 0.5 | 0.3 at tt |
| comparator | 1.5 | | | | 0.7 to 1.7 at tt |
| model, nominal | 8 | 8.4 | 8.3 | 7.7 | |
| model, seeded | 3 | | | | 5.4 to 6.8 at each corner |
| ctrl | 1 | 0.9 | | | |
| flow | 10 | 7.7 | | | |

The residue bench's target was set for five levels a comparator segment;
it now steps 39 levels, one a clock, so that the ends of each segment are
resolved, and it takes about three times as long. The adc, wake,
trimspan, startup and model benches ran 25 to 60% slower than in the
previous CI run on their own settings; that run had the smaller stage-1
OTA (372 extracted devices against 496) and the shorter residue runs
beside it, and which of the two made the difference was not measured.
ngspice lowers the truncation tolerance trtol from 7 to 1 in a deck that
holds any XSPICE device, which the controller's d_cosim instance and
bridges are, and ignores a trtol option there. The whole-converter decks
set `xtrtol=7`, which brought the adc bench from 28580 to 13202
timepoints at tt (failure 5.7). The CI time is over its target.

The whole-converter benches use gear integration, because at ngspice's
default a StrongARM could resolve the wrong way far from its threshold.
Under gear no decision of a converted level differed from a reference run
at reltol 1e-4 (ff_hot, failure 4.6). With the controller in the loop and
trtol 7, the sixteen codes at ff_hot still equal those of such a reference
run, but three back-end decisions differ, which the redundancy absorbs
(failure 5.7). The residue, dacstep, trimspan and
model stage decks run at reltol 1e-4, because at the default the residue
scatters by 1.4 mV (failure 4.3).

The comparator, clock, bias and trim benches feed no row of the CI
configurations, so `signoff run` leaves them out. They were run with
`signoff sim` while the blocks were designed, and at the four crossing
corners with `make crossings`. `doc/crossings.rst` holds every crossing
figure, including the wake bench with the reference decoupling started at
0 V and at VDDA.

The measurements and scripts in `yamrefpipe/`, `flow/` and `tools/` have
their own tests in `tests/`, run by `make pytest`: raw-bit capture and
alignment, the controller's codes against that alignment, code errors,
wake count, residue fit and its read at the fall of phi2e, switch device
voltages, power, the block-run parsers, the model (an ideal
converter reaches the ideal SNDR, a known C1/C2 error gives its INL, the
loop converges from both sides, a garbled table fails), the controller's
Python reference against the alignment, and the flow's report reader. Four
planted faults are signed off:

| Fault | Patch | Caught by |
|---|---|---|
| recharge references of one CMFB refresh capacitor swapped in the scaled OTA | `tests/faults/cmfb_swapped_references.patch` | row `cm_start` (stage-2 OTA) |
| one positive-side stage-2 C1 unit typed at 5.756 um instead of 7.756 um | `tests/faults/stage2_c1_unit_undersized.patch` | row `inl_nominal` (model, tt) |
| vote sign inverted in the controller | `tests/faults/vote_sign_inverted.patch` | row `ctrl_bench` |
| via2 left out of the sump route of the drawn mdac1 | `tests/faults/summing_node_via_missing.patch` | LVS of `signoff/mdac1.toml` |

## 5. Open items

Every row of the specification that is not met stands in `signoff/pending`
with its reason, and CI prints that list. Every part of the specification
is built. The mismatch rows of the reference domains and of the untrimmed
DAC steps are not met (failure 3.11). With the doubled trim span the
model's SNDR, INL and convergence rows are met at every seed at tt and
ff_hot, but seeds 2 and 6 at ss_cold still stop at a trim rail (failure
5.1, four attempts in `signoff/attempts/`). The clean-clone CI run takes
86 minutes against the 60 aimed at (section 4). The back-end loop gain
misses its row by 0.45 dB at the ss, 1.7 V, 70 C crossing. The loop,
startup and residue benches were run at the crossings on the current
design; the trimspan runs and the wake runs with charged decoupling there
predate the bootstrapped-switch and stage-1 OTA changes of failures 1.16
to 1.18. The controller needs its
reset released clear of both clock edges (failure 5.4). The design review
and its coverage are in `doc/design_review.rst`, and the design failures
met so far in `doc/failures.rst`.
