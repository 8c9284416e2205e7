.. ============================================================================
.. datasheet.rst   yamrefpipe 10-bit 5 MS/s pipelined ADC
.. ============================================================================

yamrefpipe datasheet
====================

1. Description
--------------

yamrefpipe is a 10-bit, 5 MS/s fully differential pipelined ADC hard macro
on SKY130 1.8 V devices, made for a wearable bioimpedance-spectroscopy
chip. Stage 1 samples the input directly through bootstrapped switches onto
the bottom plates of its capacitors. Eight 1.5-bit stages and a 2-bit flash
resolve the input, and the controller adds the raw decisions with fixed
binary weights.

Stages 1 and 2 are calibrated while the converter is idle. Each samples a
known input at its upper comparator threshold, converts it twice with its
decision forced to 0 and to +1, and trims its own reference with a 7-bit
thermometer DAC until the two codes differ by exactly the stage's weight.
Gain and capacitor-ratio errors are absorbed this way, so the digital
correction needs only fixed alignment. Each stage uses a single-stage
folded-cascode OTA, because only the straightness of the residue matters.

The block diagram is shown below.

::

    inp/inn --bootsw--+-- mdac1 ---- mdac2 ---- mdacbe x6 ---- flash2
                      |   subadc     subadc     subadc x6        |
                      +-----+----------+-----------+-------------+
                                  raw[18:0]
                                      |
    clk, rst_n, pd, cal_start ---> controller ---> code[9:0], valid
                                      |
                   cal, force, dither, trim1[126:0], trim2[126:0]
                                      |
    refp_in/refn_in/cm_in --> refbuf 1 (trimdac 1) | refbuf 2 (trimdac 2) | refbuf 3
    ibias --> bias            clk, pd --> clkgen (phases, strobes)

2. Pins
-------

The analog core ``adc_core`` has the pins below. The controller
``yamrefpipe_ctrl`` joins it through the raw, cal, force, dither and trim
lines, which are internal to the macro.

.. list-table::
   :header-rows: 1
   :widths: 18 8 50

   * - Pin
     - Type
     - Function
   * - inp, inn
     - analog in
     - differential input, 1.2 Vpp full scale about 0.9 V
   * - refp_in, refn_in, cm_in
     - analog in
     - reference inputs 1.2 V, 0.6 V and 0.9 V, buffered inside
   * - ibias
     - analog in
     - 10 uA sourced by the system while pd is low, clamped to VSSA in
       power-down
   * - clk
     - digital in
     - 5 MHz conversion clock, 50% duty
   * - pd
     - digital in
     - power-down, active high
   * - vdda, vssa
     - supply
     - analog supply 1.8 V (1.7 to 1.9 V)
   * - vddd
     - supply
     - controller supply, as VDDA

The controller's ports are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 50

   * - Port
     - Dir
     - Width
     - Function
   * - clk, rst_n
     - in
     - 1
     - clock; asynchronous reset, active low, released clear of both clock
       edges (section 7)
   * - pd
     - in
     - 1
     - power-down, freezes the controller
   * - cal_start
     - in
     - 1
     - starts a calibration at the next rising edge
   * - trim_load, trim1_in, trim2_in
     - in
     - 1, 7, 7
     - loads both trim codes at a rising edge, in power-down too
   * - code
     - out
     - 10
     - output code, offset binary, 511 to 512 at zero input
   * - valid
     - out
     - 1
     - code is a conversion of the input, except after a power-down
       release (section 6)
   * - cal_busy
     - out
     - 1
     - calibration running
   * - trim_limit
     - out
     - 1
     - a window of the last calibration asked for a step beyond code 0
       or 127
   * - trim1_code, trim2_code
     - out
     - 7, 7
     - present trim codes, for the system to store

3. Operating conditions
-----------------------

The converter is specified over the conditions below. Every figure of
section 4 is given at the three sign-off corners.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Quantity
     - Range
     - Sign-off corners
   * - VDDA
     - 1.7 to 1.9 V
     - 1.8, 1.7, 1.9 V
   * - Temperature
     - 0 to 70 C
     - 27, 0, 70 C
   * - Process, R and C
     - ss to ff
     - tt; ss, high R and C; ff, low R and C
   * - Clock
     - 5 MHz, 50% duty
     -
   * - Input common mode
     - 0.9 V
     -

The corners are named tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, high R
and C) and ff_hot (ff, 1.9 V, 70 C, low R and C).

4. Specifications
-----------------

The next table gives every row of the specification and of the project
at each corner, with the margin of the worst corner (negative where the
row is not met) and the source of the figure. Rows with seeds give the
worst of 8 seeds at each corner. "Transistors" means the whole converter
or the block's bench with every cell as transistors, mdac1 from its
extracted layout and every other cell from its schematic with estimated
wire loads. The table is generated by ``tools/datasheet_table.py`` from
the values of the clean-clone CI run of commit a1f7aa4 (2026-12-22).

.. list-table::
   :header-rows: 1
   :widths: 18 16 11 11 11 10 18

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin
     - Source
   * - ``wake``
     - at most 20 clocks
     - 11
     - 13
     - 11
     - 7
     - transistors, mdac1 extracted
   * - ``function_tt``
     - at most 2 LSB
     - 0.7205
     - 
     - 
     - 1.28
     - transistors, mdac1 extracted
   * - ``function``
     - at most 4 LSB
     - 0.7205
     - 0.8428
     - 0.912
     - 3.088
     - transistors, mdac1 extracted
   * - ``power``
     - at most 8 mW
     - 1.842
     - 
     - 
     - 6.158
     - transistors, mdac1 extracted
   * - ``pd_current``
     - at most 5 uA
     - 
     - 
     - 0.3699
     - 4.63
     - transistors, mdac1 extracted
   * - ``sndr (8 seeds)``
     - at least 56 dB
     - 58.31
     - 51.99
     - 59.16
     - -4.01
     - model
   * - ``inl (8 seeds)``
     - at most 1 LSB
     - 0.5785
     - 1.736
     - 0.4747
     - -0.7363
     - model
   * - ``convergence (8 seeds)``
     - at most 16384 conversions
     - 4952
     - 32768
     - 4490
     - -16384
     - model
   * - ``model_agreement``
     - at most 0.1 %
     - 0.004556
     - 0.007021
     - 0.0004441
     - 0.09298
     - model
   * - ``ota1_pm``
     - at least 60 deg
     - 90.03
     - 95.15
     - 88.92
     - 28.92
     - transistors, mdac1 extracted
   * - ``ota2_pm``
     - at least 60 deg
     - 88.89
     - 91.47
     - 87.97
     - 27.97
     - transistors, mdac1 extracted
   * - ``otabe_pm``
     - at least 60 deg
     - 89.03
     - 90.74
     - 88.55
     - 28.55
     - transistors, mdac1 extracted
   * - ``ota_cm_pm``
     - at least 60 deg
     - 98.85
     - 100.5
     - 97.64
     - 37.64
     - transistors, mdac1 extracted
   * - ``refbuf_pm``
     - at least 60 deg
     - 73.62
     - 71.31
     - 72.83
     - 11.31
     - transistors, mdac1 extracted
   * - ``boot_start``
     - at most 10 clocks
     - 1
     - 2
     - 1
     - 8
     - transistors, mdac1 extracted
   * - ``cm_start``
     - at most 10 clocks
     - 5
     - 5
     - 5
     - 5
     - transistors, mdac1 extracted
   * - ``ctrl_bench``
     - at most 0 failures
     - 0
     - 
     - 
     - 0
     - RTL (Icarus)
   * - ``ctrl_reset``
     - at most 0 bits
     - 0
     - 
     - 
     - 0
     - RTL (Icarus)
   * - ``flow_slack_slow``
     - at least 0 ns
     - 0.8928
     - 
     - 
     - 0.8928
     - routed controller
   * - ``flow_slack_fast``
     - at least 0 ns
     - 0.2805
     - 
     - 
     - 0.2805
     - routed controller
   * - ``flow_violations``
     - at most 0 violations
     - 0
     - 
     - 
     - 0
     - routed controller
   * - ``trim_span``
     - at least 2 %
     - 7.787
     - 6.489
     - 9.111
     - 4.489
     - transistors, mdac1 extracted
   * - ``trim_span2``
     - at least 2 %
     - 7.789
     - 6.493
     - 9.108
     - 4.493
     - transistors, mdac1 extracted
   * - ``dither_span``
     - at least 1 LSB
     - 14.66
     - 15.26
     - 14.09
     - 13.09
     - transistors, mdac1 extracted
   * - ``dither_span2``
     - at least 1 LSB
     - 14.5
     - 15.02
     - 14
     - 13
     - transistors, mdac1 extracted
   * - ``loop_gain_be``
     - at least 52 dB
     - 53.95
     - 53.64
     - 53.01
     - 1.008
     - transistors, mdac1 extracted
   * - ``capture_margin``
     - at least 40 ns
     - 97.64
     - 96.79
     - 97.97
     - 56.79
     - transistors, mdac1 extracted
   * - ``wake_capture_margin``
     - at least 40 ns
     - 96.05
     - 96.78
     - 96.33
     - 56.05
     - transistors, mdac1 extracted
   * - ``pd_pin``
     - at most 100 mV
     - 
     - 
     - 0
     - 100
     - transistors, mdac1 extracted
   * - ``comparator_mismatch (8 seeds)``
     - at most 70 mV
     - 35
     - 
     - 
     - 35
     - transistors, mdac1 extracted
   * - ``reference_mismatch (8 seeds)``
     - at most 0.7 %
     - 4.313
     - 
     - 
     - -3.613
     - transistors, mdac1 extracted
   * - ``dac_step1_mismatch (8 seeds)``
     - at most 1.5 %
     - 4.321
     - 4.613
     - 4.077
     - -3.113
     - model
   * - ``dac_step2_mismatch (8 seeds)``
     - at most 1.5 %
     - 7.541
     - 7.764
     - 7.52
     - -6.264
     - model
   * - ``inl_nominal``
     - at most 1 LSB
     - 0.3742
     - 
     - 
     - 0.6258
     - model
   * - ``residue``
     - at most 1.2 mV
     - 0.07144
     - 0.1845
     - 0.004665
     - 1.015
     - mdac1 extracted
   * - ``settling``
     - at most 0.01 %
     - 0.007165
     - 0.006822
     - 0.00404
     - 0.002835
     - mdac1 extracted
   * - ``switch_voltage``
     - at most 1.95 V
     - 1.834
     - 1.843
     - 1.923
     - 0.02716
     - mdac1 extracted
   * - ``ota1_pm_drawn``
     - at least 60 deg
     - 90.03
     - 95.15
     - 88.92
     - 28.92
     - mdac1 extracted

5. Calibration
--------------

A calibration starts at ``cal_start`` and runs through 5376 idle
conversions: 64 windows for stage 2, then 64 for stage 1. Both codes start
from the values they hold, 64 after reset. In a window the calibrated stage
samples its cal input, at the upper threshold, in 16 pairs of conversions
with the decision forced to 0 and to +1, and the dither word changes from
pair to pair by a 7-bit LFSR. Stage 2 amplifies the second conversion of
each pair after the next pair's word is launched, so its two conversions
see different dither words. The model gives them one word. Each pair votes the sign of the difference of
its two codes, counted from the calibrated stage onward. A positive sum of
the window's votes lowers the trim code by one, because a higher code
raises the stage's reference and so its DAC step. A window takes 42 clocks,
the last 10 of which let the results arrive and the reference settle.
``valid`` is low during calibration and for 6 codes after it.

The codes saturate at 0 and 127. ``trim_limit`` rises when a window asks
for a step beyond either, so a calibration from 64 that ends at code 0
leaves it low. While ``pd`` is high the controller is frozen. A
calibration that is running when ``pd`` rises is ended with both codes
kept, so release always returns to conversion, and ``cal_start`` is
ignored in power-down. After release,
``valid`` stays low for 6 codes, and a calibration started then begins its
first pair 26 clocks after release.

The model runs this sequence clock by clock through the controller's
cycle reference, with each corner's and seed's block runs. The next table
gives the nominal runs before and after calibration. Noise is an estimate
from .noise, drawn as seeded Gaussian samples.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Model figure, nominal run
     - tt
     - ss_cold
     - ff_hot
   * - SNDR, trims at mid-code (dB)
     - 58.90
     - 58.58
     - 58.32
   * - SNDR after calibration (dB)
     - 59.84
     - 59.91
     - 59.37
   * - SNDR after calibration without noise (dB)
     - 60.81
     - 60.84
     - 60.87
   * - INL, trims at mid-code (LSB)
     - 0.39
     - 0.44
     - 0.43
   * - INL after calibration (LSB)
     - 0.37
     - 0.46
     - 0.18
   * - Input-referred thermal noise (uV rms)
     - 183
     - 163
     - 210
   * - Trim codes after calibration (stage 1, stage 2)
     - 61, 60
     - 60, 59
     - 62, 61
   * - Trim step at mid-code (% a code)
     - 0.124
     - 0.103
     - 0.145

Without mismatch the converter is within 1 LSB before calibration, and
calibration trades a little INL at the ends of the range for DAC steps
that match their weights. With mismatch it is what makes the converter
work: the 22 seeds whose references stay inside the trim span go from
2.7 to 7.5 LSB of INL and 39.7 to 49.3 dB at mid-code trims to at most
0.58 LSB and 58.3 to 60.1 dB. They converge within 2978 to 4952 idle
conversions, under the 8192 of the goal. The trim span reaches about
7.8% at tt, 6.5% at ss_cold and 9.1% at ff_hot, so a code moves the
reference by 0.10% to 0.15%, and the step error left after calibration
stays within 0.62 LSB in those seeds; in tt seed 2 the stage-2 code
converges to 0 itself. In seeds 2 and 6 at ss_cold a
reference domain lies further from the next one than the trim span
reaches, the code stops at 0 and the rows are missed (section 9). The
plots below show the corner and seed with the lowest SNDR, ss_cold seed
2, whose stage-2 code stops at 0.

.. image:: convergence.png

.. image:: inl.png

.. image:: spectrum.png

All figures of this section come from the model bench of the clean-clone
CI run (block runs with mdac1 extracted and every other cell from its
schematic), and the plots are generated from the same block tables by
``tools/datasheet_plots.py``.

6. Power-down and wake-up
-------------------------

In power-down the bias source is off and the ibias pin is clamped to VSSA,
the clock is gated at the clock generator's input, and the OTAs, ladders,
references and trim DACs draw no current. The trim codes are held by the
controller, and the system can also store them and load them back through
``trim_load``. At release the trim DAC bias lines get a short high-current
start, and each OTA's output and common-mode control are held at their
targets until the references are up.

The wake bench starts the whole converter from the power-down operating
point with the trims loaded at 98 and 30 through ``trim_load`` and the
input at +0.9 of full scale, and counts the clocks after release until
the controller's codes stay within 2 LSB of their final value. The
powerdown bench holds the converter in power-down with the clock running
at ff_hot and sums the supply current and the bias source's current.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Clocks to within 2 LSB after release
     - 11
     - 13
     - 11
     - 20
   * - Power-down current (uA)
     -
     -
     - 0.37
     - 5
   * - ibias pin outside the rails (mV)
     -
     -
     - 0
     - 100

``valid`` rises 6 codes after release, before the codes are within 2 LSB
of final, so a code that comes earlier than the clocks in this table is
discarded even when ``valid`` is high.

The figures come from the wake and powerdown benches of the clean-clone
CI run. All are transistor figures with mdac1 extracted.

7. Timing
---------

One conversion is made each clock. Stage 1 samples while clk is high (phi1,
0 to about 97 ns of the 200 ns period) and amplifies in phi2; even stages
do the reverse. The raw bits cross from the core to the controller on the
edges below, and every transition stays at least 40 ns from the edge that
captures it.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Signal
     - Launched
     - Captured or used
   * - raw bits of stages 1, 3, 5, 7 and the flash
     - strobe near 97 ns
     - controller at clk rising
   * - raw bits of stages 2, 4, 6, 8
     - strobe near 197 ns
     - controller at clk falling
   * - cal1, force1, cal2, dither
     - controller at clk rising
     - stage 1 and 2 sampling ends, stage 1 amplification
   * - force2
     - controller at clk falling
     - stage 2 amplification

The code of the sample taken in period n is on ``code`` after rising edge
n + 6. ``rst_n`` clears every register asynchronously, and its release must
reach them clear of both clock edges, because the controller has registers
on both edges and no reset synchroniser of its own (the flow gives the
release a 10 ns budget).

In the adc and wake benches the controller runs as RTL through ngspice's
d_cosim at every corner, so the capture edges are tested on the
transistors. The next table gives the smallest time between a raw-bit
transition and the edge that captures it, and the number of codes in
which the controller differs from a Python alignment of the same raw bits.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Capture margin, adc bench (ns)
     - 97.6
     - 96.8
     - 98.0
     - at least 40
   * - Capture margin, wake bench (ns)
     - 96.0
     - 96.8
     - 96.3
     - at least 40
   * - Codes differing from the Python alignment
     - 0
     - 0
     - 0
     - none

The controller goes through the kit's stock OpenROAD flow on sky130hd
(1058 cells, core at 30% utilisation) with the interface delays of both
edges and a 5% derate. The routed design has a worst slack of 0.89 ns
at the slow corner (ss, 1.60 V, 100 C), 0.28 ns at the fast corner
(ff, 1.95 V, -40 C), both from hold, and 0 routing, DRC or
antenna violations (flow bench of the clean-clone CI run).

8. Stage-1 MDAC layout
----------------------

The stage-1 MDAC, with its OTA and bootstrapped switches, is drawn by a
gdstk script (``layout/mdac1.py``). Its 250 fF units form a
common-centroid row inside a ring of dummy units, the OTA input pair is
interdigitated with dummy fingers at both ends, and the summing-node routes
of the two sides are mirror images. It passes DRC in the kit's KLayout deck
and in Magic's full rules, and LVS in netgen, and every bench that holds it
simulates its extraction (capacitance only).

.. image:: mdac1_layout.png

The drawn block measures 264.6 x 220.7 um (58387 um2 by signoff's
count); LVS matches 496 devices and 26 ports. The next table gives its
rows on the extraction, from the drawn block's configuration of the
clean-clone CI run of commit a1f7aa4. The residue bench steps 39 DC levels
over the 1.2 Vpp differential input, one a clock, reads stage 1 at the
fall of stage 2's phi2e, which is the value stage 2 keeps, and fits a line
to each comparator segment. Settling is the change of the residue over the
last 10 ns before the clock edge that ends amplification. The stress bench
drives a full-scale input, each leg at both ends of its range, through
100 ohm a side and takes the largest |VGS|, |VGD| or |VDS| of every 1.8 V
device in the six bootstrapped switches.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 14

   * - Row (extracted mdac1)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Stage-1 residue from its segment line (mV)
     - 0.071
     - 0.185
     - 0.0047
     - at most 1.2
   * - Settling error over the last 10 ns of amplification (%)
     - 0.0072
     - 0.0068
     - 0.0040
     - at most 0.01
   * - Largest switch device voltage (V)
     - 1.83
     - 1.84
     - 1.92
     - at most 1.95
   * - Stage-1 OTA phase margin with the next-stage load (deg)
     - 90.0
     - 95.1
     - 88.9
     - at least 60

Its residue at typical is shown below, from the model bench's nominal
residue transient of the extracted mdac1 (reltol 1e-4), against the best
line of each comparator segment.

.. image:: residue.png

9. Open items
-------------

Every row that is not met stands in ``signoff/pending`` with its figure,
and CI prints that list. The items below are open in this release.

.. list-table::
   :header-rows: 1
   :widths: 28 50

   * - Item
     - State
   * - Reference domains under mismatch
     - Each domain's refp - refn lies up to 4.3% from its input at the
       worst of 8 seeds at tt (row ``reference_mismatch``, limit 0.7%),
       because the servos hold replica followers whose offset against the
       main followers reaches the reference unseen (failure 3.11).
   * - Untrimmed DAC steps
     - Up to 4.61% for stage 1 and 7.76% for stage 2 at the worst seed
       (model bench, limit 1.5%), from the same cause.
   * - SNDR, INL and convergence
     - Met in the nominal runs and at every seed at tt and ff_hot with the
       doubled trim span. In seeds 2 and 6 at ss_cold a trim code stops at
       0, and the worst seed reads 52.0 dB and 1.74 LSB (ss_cold seed 2).
       Four attempts are recorded.
   * - Crossing corners
     - The back-end loop gain reads 51.55 dB at ss, 1.7 V, 70 C (limit
       52 dB), outside CI (``doc/crossings.rst``). The loop, startup and
       residue benches were run there on the current design. The trimspan
       runs and the wake runs with charged decoupling there predate the
       switch and OTA changes of failures 1.16 to 1.18.
   * - Drawn-block rows
     - The residue, settling, switch-voltage and stage-1 phase-margin rows
       are met on the extracted mdac1, but their benches also hold cells
       that are not drawn, so they stand as schematic items.
   * - Controller reset
     - The controller has no reset synchroniser, so the system must
       release ``rst_n`` clear of both clock edges (failure 5.4).
