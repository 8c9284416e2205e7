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

The figures below come from the clean-clone CI run of 2026-12-21 on commit
db3b8f4 (both `signoff run`s inside `.ci/run`). In every bench the stage-1
MDAC is simulated from its extracted layout (capacitance only) and every
other cell from its schematic with estimated wire loads. The
whole-converter benches run the controller's RTL through d_cosim. In that
run the powerdown bench hung on a controller image it had not built
(failure 5.6), so its figures come from a run of that bench alone after
the fix. The full datasheet, with every figure at every corner, is
`doc/datasheet.rst`.

The first table holds the transistor rows of the specification and of the
project at the three corners.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt | adc.error_lsb | at most 2 LSB | 0.75 | | |
| function | adc.error_lsb | at most 4 LSB | 0.75 | 0.71 | 0.61 |
| power | adc.power_mw | at most 8 mW | 1.88 | | |
| pd_current | powerdown.current_ua | at most 5 uA | | | 0.34 |
| pd_pin | powerdown.pin_excursion_mv | at most 100 mV | | | 0 |
| wake | wake.clocks | at most 20 | 12 | 13 | 11 |
| residue (drawn block) | residue.error_mv | at most 1.2 mV | 0.12 | 0.19 | 0.16 |
| settling (drawn block) | residue.settle_error_pct | at most 0.01% | 0.0022 | 0.0074 | 0.0014 |
| ota1_pm, ota1_pm_drawn | loop.pm1_deg | at least 60 deg | 89.2 | 93.3 | 88.2 |
| ota2_pm | loop.pm2_deg | at least 60 deg | 88.9 | 91.5 | 88.0 |
| otabe_pm | loop.pmbe_deg | at least 60 deg | 89.0 | 90.7 | 88.6 |
| ota_cm_pm | loop.cm_pm_deg | at least 60 deg | 98.8 | 100.5 | 98.5 |
| loop_gain_be | loop.gainbe_db | at least 52 dB | 53.95 | 53.64 | 53.01 |
| refbuf_pm | refbuf.pm_deg | at least 60 deg | 70.8 | 69.0 | 72.8 |
| boot_start | startup.boot_clocks | at most 10 | 2 | 2 | 2 |
| cm_start | startup.cm_clocks | at most 10 | 5 | 6 | 5 |
| trim_span | trimspan.trim_span_pct | at least 2.0% | 3.80 | 3.17 | 4.46 |
| trim_span2 | trimspan.trim_span2_pct | at least 2.0% | 3.79 | 3.17 | 4.46 |
| dither_span | dacstep.dither_lsb | at least 1 LSB | 14.6 | 15.2 | 14.1 |
| dither_span2 | dacstep.dither2_lsb | at least 1 LSB | 14.5 | 15.0 | 14.0 |
| capture_margin | adc.margin_ns | at least 40 ns | 97.6 | 96.6 | 98.1 |
| wake_capture_margin | wake.margin_ns | at least 40 ns | 97.6 | 96.6 | 97.9 |

The model, the controller and the flow give the next rows. The model rows
with seeds give the worst of 8 seeds at each corner; the nominal runs meet
every one of them. In the CI run the two untrimmed DAC-step rows were
judged at tt only; they now stand at every corner, and their ss_cold and
ff_hot figures come from the same model runs.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sndr (8 seeds) | model.sndr_db | at least 56 dB | 47.3 | 45.4 | 49.2 (not met) |
| inl (8 seeds) | model.inl_lsb | at most 1.0 LSB | 2.98 | 3.74 | 2.43 (not met) |
| convergence (8 seeds) | model.conversions | at most 16384 | not reached in 4 | in 4 | in 2 (not met) |
| inl_nominal | model.inl_lsb | at most 1.0 LSB | 0.43 | | |
| model_agreement | model.gain_error_pct | at most 0.1% | 0.0070 | 0.0109 | 0.0088 |
| dac_step1_mismatch (8 seeds) | model.step1_untrimmed_pct | at most 1.5% | 3.78 | 3.85 | 3.75 (not met) |
| dac_step2_mismatch (8 seeds) | model.step2_untrimmed_pct | at most 1.5% | 7.09 | 7.59 | 7.03 (not met) |
| ctrl_bench | ctrl.failures | 0 | 0 | | |
| ctrl_reset | ctrl.unknown_outputs | 0 | 0 | | |
| flow_slack_slow | flow.slack_slow_ns | at least 0 ns | 0.89 | | |
| flow_slack_fast | flow.slack_fast_ns | at least 0 ns | 0.28 | | |
| flow_violations | flow.violations | 0 | 0 | | |

In the nominal runs the model gives 59.3 to 59.9 dB of SNDR and 0.43 to
0.56 LSB of INL after calibration, with 156 to 203 uV rms of
input-referred thermal noise (an estimate from .noise). In 14 of the 24
seeds the references stay inside the trim span, and calibration takes
them from 1.6 to 6.2 LSB of INL at mid-code trims to at most 0.74 LSB
within 248 to 4322 idle conversions. In the other seeds a trim code stops
at a rail (section 5).

The remaining mismatch rows run 8 fixed seeds at tt on their block
benches.

| Row | Figure | Limit | Seeds | Worst seed |
|---|---|---|---|---|
| comparator_mismatch | comparator.comparator_error_mv | at most 70 mV | 5 to 35 | 7 |
| reference_mismatch | refbuf.domain_error_pct | at most 0.7% | 1.41 to 4.33 (not met) | 6 |

The adc bench also prints the offset and gain error of the sixteen codes
against the ideal transfer from its own reference inputs: 0.04, -0.02 and
0.04 LSB of offset and -0.52%, -1.24% and -0.05% of gain at tt, ss_cold
and ff_hot. The controller's codes agreed with a Python alignment of the
same raw bits in every adc and wake run. At mid-code the stage-1 DAC step
is 256.7 LSB of the back end at tt, and trim codes 0 and 127 move it to
246.7 and 266.5 LSB (trimspan bench).

The drawn stage-1 MDAC passes DRC in the kit's KLayout deck and in Magic's
full rules, and LVS in netgen (372 devices, 26 ports), in 263.6 x 220.4 um
(58105 um2 by signoff's count). Its rows are met with mdac1 extracted, and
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

`make adc` prints nothing while ngspice runs, which takes about 33 minutes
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
drawn block (settling and the stage-1 phase margin). Every bench runs at
tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, high R and C) and ff_hot (ff,
1.9 V, 70 C, low R and C), except the powerdown bench (ff_hot only), the
adc bench's power row (tt only), the block mismatch rows (8 fixed seeds at
tt), and the controller and flow benches, which no corner reaches. The
model bench runs 27 times: 8 seeds and the nominal run at each corner. In
both configurations mdac1 is simulated from its extraction and every other
cell from its schematic.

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

The clean-clone CI run took 71 minutes on eight cores with an empty
HOME, against the 60 aimed at: the models configuration 62 minutes for
its benches and 7 for its fault phase, and the drawn block's
configuration 20 minutes, side by side. It ended with SIGNOFF FAIL for
the models configuration, only because the powerdown bench gave no value,
and SIGNOFF OPEN for the drawn block; every planted fault was caught. The powerdown bench hung in that run and was stopped after
10 minutes (failure 5.6). The time of each bench run is given below in
minutes. Where a bench prints ngspice's own analysis time (adc, wake,
residue, dacstep, trimspan) that is given; the model bench gives the sum
of its decks' ngspice times, and the others the wall time. Seven to nine
runs shared the eight cores. The target is the plan's CPU time a run.

| Bench | Target | tt | ss_cold | ff_hot | Seeds |
|---|---|---|---|---|---|
| adc (with d_cosim) | 20 | 34.3 | 39.2 | 32.2 | |
| wake (with d_cosim) | 20 | 37.7 | 43.3 | 36.1 | |
| powerdown (run alone) | 2 | | | 1.3 | |
| residue (drawn block) | 12 | 11.7 | 12.3 | 10.9 | |
| dacstep | 3.5 | 4.0 | 4.2 | 4.0 | |
| trimspan | 6 | 9.8 | 10.0 | 9.4 | |
| startup | 2 | 5.7 | 7.2 | 5.5 | |
| loop (each configuration) | 1.5 | 0.3 | 0.5 | 0.6 | |
| refbuf | 1.5 | 0.3 | 0.3 | 0.3 | 0.2 at tt |
| comparator | 1.5 | | | | 0.5 to 0.8 at tt |
| model, nominal | 8 | 4.4 | 4.7 | 4.2 | |
| model, seeded | 3 | | | | 2.9 to 4.0 at each corner |
| ctrl | 1 | 0.5 | | | |
| flow | 10 | 4.4 | | | |

The whole-converter benches are over their targets, and d_cosim made
them 1.4 to 1.6 times slower. The cost is in the XSPICE bridges, not in
Icarus: any mixed analog and digital element shortens ngspice's steps
after every breakpoint, and the adc bench's timepoints rose from 12640 to
28580 at tt. The seeded model runs are near their target alone (2.3
minutes) but slower when 27 start together. Cutting these is open.

The whole-converter benches use gear integration, because at ngspice's
default a StrongARM could resolve the wrong way far from its threshold.
Under gear no decision of a converted level differed from a reference run
at reltol 1e-4 (ff_hot, failure 4.6). The residue, dacstep, trimspan and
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
wake count, residue fit, power, the block-run parsers, the model (an ideal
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
DAC steps are not met (failure 3.11), and with them the model's SNDR, INL
and convergence rows in the seeds whose reference domains lie outside the
trim span (failure 5.1, three attempts in `signoff/attempts/`). The
back-end loop gain misses its row by 0.45 dB at the ss, 1.7 V, 70 C
crossing, and the stage-1 common mode its start-up row at ff, 1.7 V,
70 C. The controller needs its reset released clear of both clock edges
(failure 5.4). The design review and its coverage
are in `doc/design_review.rst`, and the design failures met so far in
`doc/failures.rst`.
