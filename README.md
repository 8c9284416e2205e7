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
core, and the stage-1 MDAC drawn with a gdstk script, clean in Magic and
netgen and simulated from its extraction in every bench that holds it. The
model, the controller and its flow are not built yet (section 5).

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

The figures below come from the clean-clone CI run of 2026-12-21 (both
`signoff run`s inside `.ci/run`, commit e33f47a). In every bench the stage-1
MDAC is simulated from its extracted layout (capacitance only) and every
other cell from its schematic with estimated wire loads. None comes from
the model.

The first table holds the rows of the specification and of the project at
the three corners.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt | adc.error_lsb | at most 2 LSB | 0.75 | | |
| function | adc.error_lsb | at most 4 LSB | 0.75 | 0.64 | 0.79 |
| power | adc.power_mw | at most 8 mW | 1.87 | | |
| pd_current | powerdown.current_ua | at most 5 uA | | | 0.34 |
| pd_pin | powerdown.pin_excursion_mv | at most 100 mV | | | 0 |
| wake | wake.clocks | at most 20 | 12 | 13 | 11 |
| residue (drawn block) | residue.error_mv | at most 1.2 mV | 0.12 | 0.19 | 0.16 |
| settling (drawn block) | residue.settle_error_pct | at most 0.01% | 0.0022 | 0.0074 | 0.0014 |
| ota1_pm, ota1_pm_drawn | loop.pm1_deg | at least 60 deg | 89.2 | 93.3 | 88.2 |
| ota2_pm | loop.pm2_deg | at least 60 deg | 88.9 | 91.5 | 88.0 |
| otabe_pm | loop.pmbe_deg | at least 60 deg | 89.0 | 90.7 | 88.6 |
| ota_cm_pm | loop.cm_pm_deg | at least 60 deg | 98.9 | 100.5 | 98.5 |
| loop_gain_be | loop.gainbe_db | at least 52 dB | 53.95 | 53.64 | 53.01 |
| refbuf_pm | refbuf.pm_deg | at least 60 deg | 70.8 | 69.0 | 72.8 |
| boot_start | startup.boot_clocks | at most 10 | 2 | 2 | 2 |
| cm_start | startup.cm_clocks | at most 10 | 5 | 6 | 5 |
| trim_span | trimspan.trim_span_pct | at least 2.0% | 3.80 | 3.17 | 4.46 |
| trim_span2 | trimspan.trim_span2_pct | at least 2.0% | 3.80 | 3.17 | 4.46 |
| dither_span | dacstep.dither_lsb | at least 1 LSB | 14.6 | 15.3 | 14.1 |
| dither_span2 | dacstep.dither2_lsb | at least 1 LSB | 14.5 | 15.0 | 14.0 |
| capture_margin | adc.margin_ns | at least 40 ns | 97.5 | 96.9 | 98.0 |
| wake_capture_margin | wake.margin_ns | at least 40 ns | 95.4 | 96.6 | 96.3 |

The mismatch rows run 8 fixed seeds at tt. The next table gives the range
over the seeds and the worst one.

| Row | Figure | Limit | Seeds | Worst seed |
|---|---|---|---|---|
| comparator_mismatch | comparator.comparator_error_mv | at most 70 mV | 5 to 35 | 7 |
| reference_mismatch | refbuf.domain_error_pct | at most 0.7% | 1.41 to 4.33 (not met) | 6 |
| dac_step1_mismatch | dacstep.step_error1_pct | at most 1.5% | 0.36 to 5.44 (not met) | 3 |
| dac_step2_mismatch | dacstep.step_error2_pct | at most 1.5% | 0.16 to 5.95 (not met) | 3 |

The adc bench also prints the offset and gain error of the sixteen codes
against the ideal transfer from its own reference inputs: 0.06, 0.00 and
0.00 LSB of offset and -0.54%, -1.21% and -0.07% of gain at tt, ss_cold
and ff_hot. Its sixteen codes at tt run from 45 to 979. At mid-code the
stage-1 DAC step is 256.7 LSB of the back end at tt, and trim codes 0 and
127 move it to 246.7 and 266.5 LSB (trimspan bench).

The drawn stage-1 MDAC passes DRC in the kit's KLayout deck and in Magic's
full rules, and LVS in netgen (372 devices, 26 ports), in 263.6 x 220.4 um
(58105 um2 by signoff's count). Its rows are met with mdac1 extracted, and
they stand in `signoff/pending` only because their benches also hold cells
that are not drawn (section 5).

## 3. Use

The tools below must be on the path: `signoff` (the project's sign-off
command), ngspice, Magic, netgen, KLayout, the SKY130A kit under
`$PDK_ROOT`, GNU make and Python 3 with the packages of `requirements.txt`
(NumPy, pytest and gdstk). Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failure
stands in `signoff/pending`.

The main job converts sixteen DC levels through the whole converter at the
typical corner and prints each level with its code when it ends:

    make adc

`make adc` prints nothing while ngspice runs, which takes about 22 minutes
on one core of this machine. The tests (the measurement tests, both
sign-off runs side by side, and the list of open items) run with:

    make test

`make layout` writes `build/layout/mdac1.gds` (Magic's device generators
run on the first call, and `make adc` and `make bench` call it first), `make bench BENCH=loop CORNER=ss_cold` runs one
bench at one corner, `make crossings` runs the block benches at the
crossing corners (section 4), and `make gmid` writes the gm/ID tables that
the devices were sized from.

## 4. Verification

Two configurations are signed off in CI. `signoff/yamrefpipe.toml` (kind
models) holds every locked row but the residue, the project's own rows and
the mismatch rows. `signoff/mdac1.toml` (kind analog) holds the drawn
stage-1 MDAC with DRC, LVS and extraction, the locked residue row, and the
project's rows on the drawn block (settling and the stage-1 phase margin).
Every bench runs at tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, high R and
C) and ff_hot (ff, 1.9 V, 70 C, low R and C), except the powerdown bench
(ff_hot only), the adc bench's power row (tt only) and the mismatch rows (8
fixed seeds at tt). In both configurations mdac1 is simulated from its
extraction and every other cell from its schematic.

The clean-clone CI run took 56 minutes on eight cores with an empty HOME:
the models configuration's benches 46 minutes and its fault phase 7.6
minutes, the drawn block's benches 12 minutes, side by side. Two niced
crossing runs shared the machine during that run. The time of each bench
run is given below in minutes of one ngspice thread, with nine to eleven
runs on eight cores. Where a bench prints ngspice's own analysis time
(adc, wake, powerdown, residue, dacstep, trimspan) that is given, and it
agreed with the run's wall time within 2%; the others give the wall time.
The target is the plan's CPU time a run.

| Bench | Target | tt | ss_cold | ff_hot | Seeds at tt |
|---|---|---|---|---|---|
| adc | 20 | 22.2 | 25.4 | 21.0 | |
| wake | 20 | 24.6 | 30.2 | 23.6 | |
| powerdown | 2 | | | 2.4 | |
| residue (drawn block) | 12 | 11.7 | 12.3 | 10.9 | |
| dacstep | 3.5 | 5.0 | 5.5 | 5.0 | 4.2 to 4.8 |
| trimspan | 6 | 12.1 | 12.3 | 11.0 | |
| startup | 2 | 5.7 | 7.2 | 5.5 | |
| loop (each configuration) | 1.5 | 0.3 | 0.5 | 0.6 | |
| refbuf | 1.5 | 0.3 | 0.3 | 0.3 | 0.2 |
| comparator | 1.5 | | | | 0.5 to 0.8 |

Most benches are still over their targets, and the whole run is over the
45 minutes aimed at. The adc bench converts one level a clock in an order
that jumps across the full scale, and the residue bench five levels a
comparator segment; gear integration costs the whole-converter benches
1.35 times the default's timepoints. The trimspan bench runs three codes
from one load, and each code still costs about 4 minutes. The startup bench now also starts two stage-2
MDACs and watches the release for 14 clocks. Cutting these further is
open.

The whole-converter benches use gear integration, because at ngspice's
default a StrongARM could resolve the wrong way far from its threshold.
Under gear no decision of a converted level differed from a reference run
at reltol 1e-4 (ff_hot, failure 4.6), at 1.35 times the default's
timepoints. The residue, dacstep and trimspan benches run at reltol 1e-4,
because at the default the residue scatters by 1.4 mV (failure 4.3).

The comparator, clock, bias and trim benches feed no row of the CI
configurations, so `signoff run` leaves them out. They were run with
`signoff sim` while the blocks were designed, and at the four crossing
corners with `make crossings`. `doc/crossings.rst` holds every crossing
figure, including the wake bench with the reference decoupling started at
0 V and at VDDA.

The measurements in `yamrefpipe/` (raw-bit capture on the clock edges,
alignment into codes, the best-fit and ideal code errors, the wake count,
the residue fit per segment, the calibration pairs, power, and the
decision comparison of two runs) have their own tests in `tests/`, run by
`make pytest`. Two planted faults are signed off:

| Fault | Patch | Caught by |
|---|---|---|
| recharge references of one CMFB refresh capacitor swapped in the scaled OTA | `tests/faults/cmfb_swapped_references.patch` | row `cm_start` (stage-2 OTA) |
| via2 left out of the sump route of the drawn mdac1 | `tests/faults/summing_node_via_missing.patch` | LVS of `signoff/mdac1.toml` |

## 5. Open items

Every row of the specification that is not met, and every part that is not
built, stands in `signoff/pending` with its reason, and CI prints that list.
The mismatch rows of the reference domains and of the untrimmed DAC steps
are not met (failure 3.11), and the back-end loop gain misses its row by
0.45 dB at the ss, 1.7 V, 70 C crossing. The design review and its coverage
are in `doc/design_review.rst`, and the design failures met so far in
`doc/failures.rst`.
