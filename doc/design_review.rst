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
     - Row ``dither_span`` (residue bench). The vote and the sweep of the
       sub-LSB position come with the controller and the model (pending).
   * - DR2
     - Even-stage bits change near the rising edge, so a single-edge
       controller takes stage 2 one sample late at some corners, and
       ``force2`` launched at the rising edge reverses every pair.
     - serious
     - Odd stages and the flash are captured at clk rising, even stages at
       clk falling. Every transition is kept 40 ns from its capture edge.
     - The adc and wake benches capture exactly on those edges and print
       the smallest margin (rows ``capture_margin`` and
       ``wake_capture_margin``). RTL in the loop through d_cosim and the
       flow's constraints come with the controller (pending).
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
     - Controller bench sequences (pending, with the controller).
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
     - Row ``settling`` (residue bench) at every corner.
   * - DR8
     - The trim span follows res_high_po, so a span of 2.4% at tt falls
       under 2% at low R.
     - moderate
     - Span designed to 2.7% at tt.
     - Row ``trim_span`` (residue bench) at every corner.
   * - DR9
     - At 343 K kT/C alone is 132 uV, and a folding excess factor of 2.3
       breaks the 200 uV budget. Reference noise had no line.
     - moderate
     - Budget at 343 K with a reference line. Long, low gm/ID folding sinks
       in the OTAs.
     - The model's thermal total from .noise (pending, with the model).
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
     - Not built yet. The model must take the distortion from a short
       transient at each corner that samples a -1 dBFS sine near 1 MHz
       through bootsw and the mdac1 sampling network.
     - Pending with the model.
   * - R2.2
     - If a higher trim code raised the reference and a positive vote sum
       raised the code, the loop would run to a rail.
     - Fixed for the circuits. A higher code raises refp - refn, and the
       residue bench fails its measurement unless the DAC step rises with
       the code. A positive vote sum must lower the code, and the model
       must use the signed step measured from the circuit.
     - Row ``trim_span`` (residue bench). The vote direction is pending
       with the controller and the model.
   * - R2.3
     - pd asserted during calibration leaves pairs to run after release,
       so the first usable code can come 3.3 ms later.
     - Not built yet. pd must end a running calibration and keep both trim
       codes, so release always returns to conversion.
     - Pending with the controller bench.
   * - R2.4
     - The extracted phase-margin row is judged only on the schematic,
       because ``ota1_pm`` stands in the models configuration.
     - Not built yet. The loop bench must also run in the mdac1
       configuration, with a 60-degree row on the extracted netlist, and
       the model's gain must come from the extracted residue transient.
     - Pending with the mdac1 layout.
