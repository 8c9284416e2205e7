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

RESULTS_TABLE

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

VERIFICATION_TEXT

## 5. Open items

Every row of the specification that is not met, and every part that is not
built, stands in `signoff/pending` with its reason, and CI prints that list.
The design review and its coverage are in `doc/design_review.rst`, and the
design failures met so far in `doc/failures.rst`.
