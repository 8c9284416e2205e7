.. ============================================================================
.. crossings.rst   block benches at the crossing corners
.. ============================================================================

Crossing corners
================

1. Corners and runs
-------------------

The specification's ranges allow corners where process, supply,
temperature and passives do not move together. Each block's shortest bench
was run once at the four crossings below with ``make crossings``
(``tools/crossings.sh`` on ``signoff/crossings.toml``), outside CI. The
stage-1 MDAC is simulated from its extracted layout, every other cell from
its schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 14

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C
   * - ``ss_hot_low``
     - ss
     - 1.7 V
     - 70 C
     - typical
   * - ``ff_hot_low``
     - ff
     - 1.7 V
     - 70 C
     - typical
   * - ``ss_cold_lowrc``
     - ss
     - 1.7 V
     - 0 C
     - low
   * - ``ff_hot_highrc``
     - ff
     - 1.9 V
     - 70 C
     - high

2. Results
----------

The figures of each bench are given below by crossing. A row of the
specification or of the project is named beside its figure, and a miss is
marked in bold.

.. list-table::
   :header-rows: 1
   :widths: 12 26 12 12 12 12 14

   * - Bench
     - Figure (row)
     - ss_hot_low
     - ff_hot_low
     - ss_cold_lowrc
     - ff_hot_highrc
     - Limit
   * - loop
     - pm1_deg (ota1_pm)
     - 92.3
     - 90.1
     - 93.4
     - 89.5
     - at least 60
   * - loop
     - pm2_deg (ota2_pm)
     - 90.1
     - 88.6
     - 90.6
     - 88.5
     - at least 60
   * - loop
     - pmbe_deg (otabe_pm)
     - 89.9
     - 89.0
     - 90.1
     - 88.9
     - at least 60
   * - loop
     - cm_pm_deg (ota_cm_pm)
     - 106.0
     - 97.4
     - 103.4
     - 95.7
     - at least 60
   * - loop
     - gain1_db
     - 55.6
     - 55.2
     - 56.3
     - 56.7
     -
   * - loop
     - gain2_db
     - 51.6
     - 55.8
     - 51.9
     - 57.4
     -
   * - loop
     - gainbe_db (loop_gain_be)
     - **51.55**
     - 52.59
     - 52.85
     - 53.80
     - at least 52
   * - startup
     - boot_clocks (boot_start)
     - 1
     - 1
     - 1
     - 1
     - at most 10
   * - startup
     - cm_clocks (cm_start), stage 1 / stage 2
     - 6 / 7
     - 6 / 5
     - 4 / 4
     - 4 / 6
     - at most 10
   * - residue
     - error_mv (residue)
     - 0.166
     - 0.097
     - 0.185
     - 0.013
     - at most 1.2
   * - comparator
     - threshold error, subadc upper / lower (mV)
     - 0 / 0
     - 0 / 0
     - 5 / 5
     - 0 / 0
     -
   * - comparator
     - flash_error_mv
     - 5
     - 0
     - 5
     - 0
     -
   * - comparator
     - delay_ns at 5 mV overdrive
     - 1.43
     - 1.01
     - 1.50
     - 0.85
     -
   * - comparator
     - force_errors
     - 0
     - 0
     - 0
     - 0
     -
   * - clock
     - nonoverlap_ns
     - 4.21
     - 3.15
     - 3.85
     - 2.65
     -
   * - clock
     - early_ns
     - 4.13
     - 3.11
     - 4.03
     - 2.37
     -
   * - clock
     - pd_current_ua
     - 0.0070
     - 0.0085
     - 0.0064
     - 0.0095
     -
   * - bias
     - output_error_pct
     - 1.59
     - 1.16
     - 2.71
     - 0.87
     -
   * - bias
     - pd_current_ua
     - 0.0029
     - 0.047
     - 0.0020
     - 0.070
     -
   * - refbuf
     - pm_deg (refbuf_pm)
     - 73.1
     - 73.1
     - 72.8
     - 71.8
     - at least 60
   * - refbuf
     - ref_error_pct
     - 0.0039
     - 0.0052
     - 0.0079
     - 0.0040
     -
   * - refbuf
     - domain_error_pct
     - 0.24
     - 0.14
     - 0.44
     - 0.23
     -
   * - trim
     - span_pct
     - 3.29
     - 4.91
     - 2.46
     - 5.96
     -
   * - trim
     - wake_clocks
     - 4
     - 5
     - 3
     - 5
     -
   * - trim
     - pd_current_ua
     - 0.0013
     - 0.018
     - 0.00078
     - 0.019
     -
   * - trimspan
     - trim_span_pct (trim_span)
     - 3.21
     - 4.82
     - 2.34
     - 5.97
     - at least 2.0
   * - trimspan
     - trim_span2_pct (trim_span2)
     - 3.21
     - 4.82
     - 2.34
     - 5.98
     - at least 2.0
   * - powerdown
     - current_ua (pd_current)
     -
     - 0.24
     -
     - 0.34
     - at most 5
   * - powerdown
     - pin_excursion_mv (pd_pin)
     -
     - 0
     -
     - 0
     - at most 100

The comparator thresholds are read in 5 mV steps (failure 4.7). The loop,
startup and residue figures are from runs of the current design, after the
switch and OTA changes of failures 1.16 to 1.18. The refbuf and trim
figures are from runs made after the last change to their cells (the trim
current of failure 3.12). The trimspan figures are from runs made before
the changes of failures 1.16 to 1.18 to the stage-1 MDAC it holds, and were
not repeated. The comparator, clock, bias and powerdown figures are from
earlier runs and were not repeated. The first three benches hold none of
the changed cells, and the power-down run holds them switched off.

3. Wake-up from discharged and charged decoupling
-------------------------------------------------

The wake bench was run with every reference output (refp, refn and vcm of
the three domains) started at 0 V and at VDDA instead of at the power-down
operating point (``benches/wakedecap.sp``), with trims at 98 and 30 and the
input at +0.9 of full scale. These four runs used the reference buffer
before the trim current of its sense side was raised (failure 3.12) and
stage 1 at its former 5 uA bias (failure 1.13), with the switch and OTA
before failures 1.16 to 1.18, and were not repeated.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Decoupling start
     - clocks (wake, at most 20)
     - margin_ns (at least 40)
   * - ss_cold_lowrc
     - 0 V
     - 11
     - 96.4
   * - ss_cold_lowrc
     - VDDA
     - 11
     - 96.9
   * - ff_hot_low
     - 0 V
     - 12
     - 95.2
   * - ff_hot_low
     - VDDA
     - 12
     - 95.1

4. Findings
-----------

Four rows missed at a crossing, and three of them are met now. The trim
span of both stages read 1.68% at ss_cold_lowrc, because it follows the
res_high_po corner. The sense side
of each reference servo now takes more of the trim current (failure 3.12),
and the rows ``trim_span`` and ``trim_span2`` of ``signoff/crossings.toml``
hold that case. The back-end loop gain reads 51.55 dB at ss_hot_low against
52 dB, which is listed in ``signoff/pending`` with its figure.

With the 7 uA stage-1 bias the stage-1 output common mode settled at
-11.3 mV at ff_hot_low, so ``cm_start`` read 99 there. The stage-1 residue,
read at the fall of phi2e, lay 1.63 mV from its segment line at
ss_hot_low, at the full-scale ends of the outer segments, because the
cascodes of ota1 ran out of headroom there. The OTA of failure 1.18 meets
both rows: the common mode settles at -0.3 mV in 6 clocks, and the residue
reads 0.166 mV.
