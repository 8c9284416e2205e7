# yamrefpipe

yamrefpipe is a 10-bit, 5 MS/s fully differential pipelined ADC hard macro
on SKY130 1.8 V devices, made for a wearable bioimpedance-spectroscopy chip.
Eight 1.5-bit stages and a 2-bit flash resolve the input, which stage 1
samples directly through bootstrapped switches onto the bottom plates of its
capacitors. Stages 1 and 2 are calibrated by trimming their own references
with 7-bit thermometer DACs, so the digital correction adds the raw decisions
with fixed binary weights. Each stage uses a single-stage folded-cascode OTA,
because only the straightness of the residue matters.

This release holds the first transistor cut of every analog block and the
whole converter core, simulated as schematics. The model, the controller and
the drawn stage-1 MDAC are not built yet (section 5).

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
and `top/adc_core.sp` joins them.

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

## 2. Results

The figures below come from one `signoff run signoff/yamrefpipe.toml`
inside `.ci/run` on a clean clone (2026-12-20), simulated from the
schematics with estimated wire loads. None comes from an extracted layout
or from the model. Rows marked (extracted) in the specification are still
judged on the schematic until mdac1 is drawn.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt | adc.error_lsb | at most 2 LSB | 0.50 | | |
| function | adc.error_lsb | at most 4 LSB | 0.50 | 0.73 | 0.95 |
| power | adc.power_mw | at most 8 mW | 1.73 | | |
| pd_current | powerdown.current_ua | at most 5 uA | | | 0.34 |
| pd_pin | powerdown.pin_excursion_mv | at most 100 mV | | | 0 |
| wake | wake.clocks | at most 20 | 11 | 13 | 11 |
| residue | residue.error_mv | at most 1.2 mV | 0.40 | 0.50 | 0.42 |
| ota1_pm | loop.pm1_deg | at least 60 deg | 89.4 | 94.5 | 88.3 |
| ota2_pm | loop.pm2_deg | at least 60 deg | 88.9 | 91.4 | 88.0 |
| otabe_pm | loop.pmbe_deg | at least 60 deg | 89.0 | 90.7 | 88.6 |
| ota_cm_pm | loop.cm_pm_deg | at least 60 deg | 96.7 | 99.3 | 96.4 |
| refbuf_pm | refbuf.pm_deg | at least 60 deg | 70.8 | 69.0 | 72.8 |
| boot_start | startup.boot_clocks | at most 10 | 2 | 2 | 2 |
| cm_start | startup.cm_clocks | at most 10 | 4 | 4 | 4 |
| trim_span | residue.trim_span_pct | at least 2.0% | 2.67 | 2.28 | 3.13 |
| settling | residue.settle_error_pct | at most 0.01% | 0.0011 | 0.0063 | 0.0003 |
| dither_span | residue.dither_lsb | at least 1 LSB | 14.5 | 15.2 | 13.8 |
| capture_margin | adc.margin_ns | at least 40 ns | 97.4 | 96.3 | 96.1 |
| wake_capture_margin | wake.margin_ns | at least 40 ns | 94.9 | 96.2 | 95.9 |

The rows of the model (sndr, inl, convergence, model_agreement) and of the
controller and its flow have no bench yet and stand in `signoff/pending`.
The rows pd_pin, trim_span, settling, dither_span, capture_margin and
wake_capture_margin are the project's own, added for the design-review
findings DR2, DR5, DR7 and DR8 and for the dither.

At mid-code the stage-1 DAC step is 256.4 LSB of the back end at tt, and
trim codes 0 and 127 move it to 249.5 and 263.3 LSB (residue bench). The
sixteen codes of the adc bench at tt run from 45 to 979 in steps of 62 or
63 codes.

## 3. Use

The tools below must be on the path: `signoff` (the project's sign-off
command), ngspice, the SKY130A kit under `$PDK_ROOT`, GNU make and Python 3
with the packages of `requirements.txt`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failure stands in `signoff/pending`.

The main job converts sixteen DC levels through the whole converter at the
typical corner:

    make adc

The tests (the measurement tests, the whole sign-off run, and the list of
open items) run with:

    make test

`make bench BENCH=loop CORNER=ss_cold` runs one bench at one corner, and
`make gmid` writes the gm/ID tables that the devices were sized from.

## 4. Verification

Every bench runs at tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, high R and
C) and ff_hot (ff, 1.9 V, 70 C, low R and C), except the powerdown bench
(ff_hot only) and the adc bench's power row (tt only). The clean-clone CI
run behind section 2 took 45 minutes on eight cores, with eight
ngspice runs side by side: the sign-off run's main phase took 41 minutes
and its fault phase 1.5 minutes, and the gm/ID tables about 1.5 minutes.

The time of each bench run in that CI run is given below in minutes, with
the plan's estimate of CPU time a run. Each run used one thread. The
whole-converter logs also keep ngspice's own analysis and expansion times.

| Bench | Plan | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| adc | 16 | 20.9 | 22.4 | 22.1 |
| wake | 10 | 17.6 | 18.0 | 15.7 |
| powerdown | 5 | | | 1.9 |
| residue | 3 | 30.0 | 32.4 | 28.6 |
| loop | 1 | 1.2 | 0.5 | 0.9 |
| refbuf | 1 | 0.6 | 0.4 | 0.4 |
| startup | 2 | 2.4 | 2.2 | 2.2 |

The whole converter holds about 3200 MOSFET instances. ngspice expands
every kit transistor with its own model cards, so the read-in time grows
faster than the device count (failure 4.2 in `doc/failures.rst`). The
residue bench runs at reltol 1e-4, ten times tighter than ngspice's
default, because at the default the residue scatters by 1.4 mV (failure
4.3), and that makes it ten times slower than planned.

The comparator, clock, bias and trim benches feed no row, so `signoff run`
leaves them out. They were run with `signoff sim` at the three corners
while the blocks were designed, on the cells as committed, with the
figures below (schematic).

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comparator | threshold_error_mv | 2.0 | 2.0 | 2.5 |
| comparator | delay_ns | 1.07 | 1.51 | 0.84 |
| comparator | flash_error_mv | 3.0 | 2.0 | 3.5 |
| clock | nonoverlap_ns | 3.07 | 3.85 | 2.65 |
| clock | early_ns | 3.03 | 4.03 | 2.37 |
| clock | pd_current_ua | 0.0074 | 0.0064 | 0.0095 |
| bias | output_error_pct | 1.18 | 2.71 | 0.87 |
| trim | span_pct | 2.71 | 2.40 | 3.12 |
| trim | wake_clocks | 3 | 4 | 3 |

The measurements in `yamrefpipe/` (raw-bit capture on the clock edges,
alignment into codes, the best-fit code error, the wake count, the residue
fit per segment, power) have their own tests in `tests/`, run by
`make pytest`. The planted fault `tests/faults/cmfb_swapped_references.patch`
swaps the recharge references of one CMFB refresh capacitor in ota1, and
signoff checks that the start-up row then fails. In the CI run above it
read 99 clocks (never settled) at every corner, against 4 without it.

## 5. Open items

Every row of the specification that is not met, and every part that is not
built, stands in `signoff/pending` with its reason, and CI prints that list.
The design review and its coverage are in `doc/design_review.rst`, and the
design failures met so far in `doc/failures.rst`.
