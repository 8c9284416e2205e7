.. ============================================================================
.. design_review.rst   review findings and the runs that cover them
.. ============================================================================

Design review
=============

1. Findings of the plan review
------------------------------

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases by hand. The table below keeps each finding with its
fix and the test or run that covers it. Rows whose covering part is not
built yet name that part, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Back-end codes are integers, so a median or sign vote stops within
       one LSB of the weight (INL up to 2.1 LSB), and stage 2 sees too
       little noise to dither itself.
     - serious
     - Three-valued vote per pair, window sum decides the step. Dither
       capacitors of at least one back-end LSB at the inputs of stages 1
       and 2, driven by ``dither[2:0]`` and active only with ``cal`` high.
     - Rows ``dither_span`` and ``dither_span2`` (dacstep bench). The
       model bench prints ``step1_error_lsb`` and ``step2_error_lsb``, the
       calibrated DAC steps against their weights averaged over a sweep of
       the cal input across eight LSB, at every corner and seed. The
       controller bench holds pairs whose difference equals the weight.
   * - DR2
     - Even-stage bits change near the rising edge, so a single-edge
       controller takes stage 2 one sample late at some corners, and
       ``force2`` launched at the rising edge reverses every pair.
     - serious
     - Odd stages and the flash are captured at clk rising, even stages at
       clk falling. Every transition is kept 40 ns from its capture edge.
     - The adc and wake benches capture exactly on those edges and print
       the smallest margin (rows ``capture_margin`` and
       ``wake_capture_margin``). The RTL runs in both benches through
       d_cosim at every corner and forms the codes, two of the adc levels
       put stage 2's input within 1 mV of a nominal threshold (offsets
       and gain errors not included), and the Python
       alignment is printed as ``align_mismatch``. The flow's constraints
       hold both edges (rows ``flow_slack_slow`` and ``flow_slack_fast``).
   * - DR3
     - A wake bench at mid-code trims cannot see the trim DACs, whose gate
       lines take about 77 clocks to return.
     - serious
     - Wake bench at trims 98 and 30 with the input at +0.9 of full scale,
       from the power-down operating point. Fast start of the trim DAC
       bias lines.
     - Row ``wake`` at every corner. The runs outside CI with the
       decoupling capacitors started at 0 V and at VDDA are pending.
   * - DR4
     - Power-down during calibration freezes the raw bits, so every pair
       reads zero and a 7-bit counter wraps from 127 to 0.
     - serious
     - Frozen state machine, cleared window, 20 clocks plus the latency
       after release, ``cal_start`` ignored in power-down, saturating codes
       with ``trim_limit``, dropped codes after mode changes.
     - Controller bench (row ``ctrl_bench``): pd mid-window for 5 and
       10000 clocks, ``cal_start`` in pd and while converting, ``rst_n``
       mid-calibration, a vector demanding +3%, trims unchanged across pd,
       no wrap. Planted fault ``vote_sign_inverted``.
   * - DR5
     - A 10 uA ibias forced into an unpowered diode keeps flowing, and an
       open pin is driven past a rail. A clock gated after the non-overlap
       logic costs about 3 uA.
     - serious
     - ibias pin clamped to VSSA in power-down, clock gated at the clock
       generator's input. The bench's bias source is a mirror on VDDA
       gated by pd, and the figure is the sum of both magnitudes.
     - Rows ``pd_current`` and ``pd_pin`` (powerdown bench, ff_hot). The
       run at ff, 1.7 V, 70 C outside CI is pending.
   * - DR6
     - The faults phase and the whole-circuit benches would take CI to 76
       to 115 minutes.
     - serious
     - Short block runs for the model, wake and levels split into two
       benches, levels held two clocks, minutes = 45 until measured.
     - CPU times recorded in the README.
   * - DR7
     - 0.01% settling in 92 ns is missed at ss_cold with tau = 11 ns.
     - moderate
     - Stage-1 gm at least 0.35 mS a side. The model takes a settling term.
     - Row ``settling`` (residue bench of ``signoff/mdac1.toml``, extracted) at
       every corner.
   * - DR8
     - The trim span follows res_high_po, so a span of 2.4% at tt falls
       under 2% at low R.
     - moderate
     - Span designed to 2.7% at tt.
     - Rows ``trim_span`` and ``trim_span2`` (trimspan bench) at every corner
       and at the crossings.
   * - DR9
     - At 343 K kT/C alone is 132 uV, and a folding excess factor of 2.3
       breaks the 200 uV budget. Reference noise had no line.
     - moderate
     - Budget at 343 K with a reference line. Long, low gm/ID folding sinks
       in the OTAs.
     - The model bench prints ``noise_input_uv``, its input-referred
       total from .noise, at every corner and seed, and the rows ``sndr``
       hold it at ff_hot.
   * - DR10
     - A plain FVF with a high-impedance internal node and a 20 to 200 pF
       MIM bank has 4 to 19 degrees of phase margin.
     - moderate
     - FVF loop gain held near 20 by a low impedance at its internal node.
     - Row ``refbuf_pm`` at every corner. Reference error under a switched
       DAC load in the refbuf bench.
   * - DR11
     - A SC CMFB whose control gate was pulled to a rail recovers by a
       fixed fraction a clock, 15 to 20 clocks to 10 mV.
     - moderate
     - OTA outputs and CM control held at their targets at release,
       refresh capacitors at least half the storage capacitors.
     - Rows ``cm_start`` (from power-down and from each rail) and ``wake``.

2. Findings of the second plan review
-------------------------------------

A second reading of the plan and the specification raised four cases. None
was simulated by the reviewers. Each is kept below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - Case
     - Failing case
     - State
     - Covered by
   * - R2.1
     - No transistor bench samples a moving input, so sampling-switch
       distortion (2 kOhm more at the peaks gives -50 dB at 1 MHz) never
       reaches the model, which could still report 58 dB.
     - The model bench samples a -1 dBFS sine at 0.94 MHz through the
       bootstrapped switches of the extracted mdac1 at every corner and
       seed, and the model applies the fitted nonlinear terms to its own
       input.
     - Model bench figure ``sampling_hd3_db``; rows ``sndr``.
   * - R2.2
     - If a higher trim code raised the reference and a positive vote sum
       raised the code, the loop would run to a rail.
     - Fixed for the circuits. A higher code raises refp - refn, and the
       trimspan bench fails its measurement unless the DAC step rises with
       the code. A positive vote sum must lower the code, and the model
       must use the signed step measured from the circuit.
     - Row ``trim_span`` (trimspan bench). The controller lowers the code
       on a positive vote sum (controller bench, test of the Python
       reference), and the model takes the references at codes 0, 64 and
       127 from each run and prints ``trim_step1_pct``.
   * - R2.3
     - pd asserted during calibration leaves pairs to run after release,
       so the first usable code can come 3.3 ms later.
     - pd ends a running calibration and keeps both trim codes, so
       release always returns to conversion.
     - Controller bench (row ``ctrl_bench``) and its Python reference's
       test.
   * - R2.4
     - The extracted phase-margin row is judged only on the schematic,
       because ``ota1_pm`` stands in the models configuration.
     - Built for the loop. The loop bench runs in ``signoff/mdac1.toml``
       on the extracted mdac1 with a 60-degree row. The model's stage-1
       gain is compared with a residue transient of the extracted mdac1
       (row ``model_agreement``).
     - Row ``ota1_pm_drawn``.

3. Findings of the review of the first cut
------------------------------------------

The first cut was read as netlists, benches, measurements and sign-off
configuration after its clean-clone CI run, and the loop bench was rerun
from 10 Hz. A later reading of the verification plan against the measured
run times added R3.7 to R3.11. Each finding is kept below with its fix and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - No bench printed a loop's low-frequency gain. The back end is not
       calibrated, and its DAC-step budget of 0.25% needs 52 dB, which
       left 1 to 2 dB of margin.
     - moderate
     - The loop bench sweeps from 10 Hz and prints each loop's gain at
       100 Hz and its crossover.
     - Row ``loop_gain_be`` (at least 52 dB) at every corner, loop bench
       in both configurations and at the crossings.
   * - R3.2
     - The function rows judge codes after a best-fit line, so an offset
       or gain error of the whole converter was never printed.
     - minor
     - The adc bench prints ``offset_lsb`` and ``gain_error_pct`` against
       the ideal transfer from its own reference inputs.
     - adc bench figures, no row.
   * - R3.3
     - Stage 2's DAC step and trim span were not measured.
     - moderate
     - The dacstep and trimspan benches convert the cal inputs of stages
       1 and 2 together.
     - Rows ``trim_span2`` and ``dither_span2`` at every corner,
       ``dac_step2_mismatch`` at 8 seeds.
   * - R3.4
     - The clean-clone CI took 39 to 45 minutes for the schematic rows
       alone, with the residue bench at 25 to 32 minutes a corner.
     - serious
     - One clock a DC level, five residue levels a comparator segment,
       the trim codes in their own bench driven by altered sources in one
       load, tight reltol only in the residue, dacstep and trimspan
       benches, both configurations run side by side. The untrimmed
       DAC-step rows read the model bench's seeded runs, so the dacstep
       bench runs no seeds.
     - The README's time table.
   * - R3.5
     - With the residue row moved to the drawn block, the residue bench
       would run in both configurations.
     - moderate
     - The residue bench runs only in ``signoff/mdac1.toml``.
     - ``signoff/mdac1.toml`` in CI.
   * - R3.6
     - No block had been simulated with mismatch.
     - serious
     - Project rows at 8 seeds at tt: comparator thresholds within 70 mV,
       each reference domain within 0.7%, untrimmed DAC steps within 1.5%.
     - Rows ``comparator_mismatch``, ``reference_mismatch``,
       ``dac_step1_mismatch``, ``dac_step2_mismatch``.
   * - R3.7
     - Once mdac1 is drawn, a fault patched into ota1 changes nothing that
       is simulated.
     - serious
     - The CMFB fault is planted in the scaled ota, and the startup bench
       starts two stage-2 MDACs from the rails and from power-down. The
       layout fault is a via left out of the sump route. The model fault
       is one stage-2 C1 unit typed at 5.756 um, aimed at the nominal
       model run at tt, and the logic fault inverts the vote.
     - ``[[fault]]`` entries of both configurations.
   * - R3.8
     - A DAC-step bench that reloads the netlist for each trim code costs
       about 10 minutes a run.
     - serious
     - dacstep runs code 64 only, with the seeds; trimspan runs codes 64,
       0 and 127 in one load by altering the driver sources.
     - dacstep and trimspan benches, the README's time table.
   * - R3.9
     - A model run that repeats the block transients would cost over 8
       minutes a run.
     - serious
     - The model bench takes its mismatch from operating points, short
       stage transfers with capacitor loads and .noise, about 2.5 minutes
       a seeded run and 4 a nominal one.
     - Model bench, README time table.
   * - R3.10
     - Cutting the residue bench before the drawn block's configuration
       existed would leave the residue row ungated.
     - moderate
     - ``signoff/mdac1.toml`` was written first, then the benches, then
       the cuts.
     - Both configurations in CI.
   * - R3.11
     - A schematic run earns only a note in kind models, so ``ota1_pm``
       could pass on the schematic if the layout key were missing.
     - moderate
     - Row ``ota1_pm_drawn`` in ``signoff/mdac1.toml``, where kind analog
       requires the layout.
     - Loop bench in ``signoff/mdac1.toml``.
   * - R3.12
     - A StrongARM can resolve the wrong way far from its threshold at
       the default integration settings, and held DC levels rarely provoke
       it.
     - serious
     - The adc bench alternates low and high levels, one a clock. Gear
       integration was chosen as the cheapest setting under which no
       decision of a converted level differs from a run at reltol 1e-4
       (ff_hot, failure 4.6). With the controller's XSPICE devices in the
       deck, ngspice lowers trtol to 1, and the decks set it back to 7.
       There the codes still equal the reference's, but three back-end
       decisions differ at ff_hot (failure 5.7).
     - adc and wake benches at every corner.

4. Findings after the third landing
-----------------------------------

The landed design was read and run again after the third landing. Each
finding is kept below with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - Bootstrapped switches held 1.8 V devices at up to 2.51 V.
     - serious
     - Boost PMOS gate pulled to the bottom plate, held cascode nodes,
       break-before-make phases at both edges (failures 1.16 and 1.17).
     - Row ``switch_voltage`` at 1.95 V, stress bench, every corner.
   * - R5.2
     - The stage-1 residue bent by 1.6 mV at ss, 1.7 V, 70 C, unseen by
       a read 1 ns before the clock edge on five levels a segment.
     - serious
     - ota1 stacks resized for headroom, residue read at the fall of
       phi2e on 39 levels (failure 1.18).
     - Row ``residue`` at every corner and crossing.
   * - R5.3
     - The datasheet misstated trim_limit, the stage-2 pairs' dither, the
       code at zero input and valid after wake-up.
     - minor
     - The four statements corrected.
     - Reading.
