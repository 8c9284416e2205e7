.. ============================================================================
.. failures.rst   design failures met and their fixes
.. ============================================================================

Design failures
===============

Each failure met while the first transistor cut was built is kept here with
its cause and its fix. Figures are from schematic runs at tt (the block's own
bench or a scratch deck run while it was designed) unless a corner
is named.

1. Amplifiers and MDACs
-----------------------

1.1 Folding current short.
   A PMOS diode of w = 1 um mirrored into a source of w = 9.1 um gave 30 uA
   instead of 45 uA because of narrow-width effects, and the folding node
   collapsed. Mirrors are now built of equal fingers.

1.2 Output common-mode error of 33 mV.
   The CMFB replica did not see the tail's drain voltage. The replica now
   contains an lvt input device biased at vcm, which leaves about 5 mV.

1.3 Bistable release hold.
   The first release hold was a flip-flop chain, which ngspice's operating
   point left set, so the loop gain came out 6 dB and the operating point
   took 100 s. It was replaced by a mirror current charging a 400 fF MIM
   ramp into a NAND gate, which has one operating point.

1.4 Device with no model bin.
   A replica device of the scaled OTA was 0.375 um wide at scale 0.25. Its
   width is now 1.7 um times the scale.

1.5 Stage-1 phase margin of 64 degrees at ss_cold.
   Regular-Vt transmission gates at 0.9 V measure about 21 kOhm at 1.7 V and
   0 C, which put a zero from the feedback switch near 10 MHz. Every MDAC and
   CMFB switch is now lvt, and the feedback switch 8/16 um, giving 94.5
   degrees at ss_cold.

1.6 CM offset of 8 mV from switch charge.
   The lvt CMFB switches injected unbalanced charge. Matching the NMOS and
   PMOS gate areas brought the offset under 1 mV.

1.7 CM moved 90 to 140 mV at release.
   The 2 kOhm hold switch let the start-up current move the output common
   mode while vbref settled. A 4/8 um switch and a longer hold brought the
   release case to one clock.

1.8 Capacitor ratio error of 0.8%.
   The kit adds 0.15 um to each side of a MIM capacitor, so one 500 fF C2 did
   not match two 250 fF C1 units. Every capacitor group is now built of unit
   cells.

1.9 False cm_clocks of 16.
   The first start-up bench read the CM error continuously and tripped on
   the transient at the start of every amplification phase. It now samples
   the CM at the end of each amplification phase.

1.10 Stage-2 output common mode held 19.5 mV high.
   From either rail the scaled OTA settled at a CM error of 19.5 mV, and
   cm_clocks read 99 (schematic, tt, startup). The release case read under
   1 mV only while the hold still clamped the outputs, and 32 mV in the
   clock after it let go. The replica took its current ratio from the vbp
   diode, which a single 2.4 um XMB1 set 8.7% above three 0.8 um tail units,
   so vbref sat 18.7 mV below the sink gate the branch needed (scratch DC
   deck of the OTA, tt). The replica is now a third of an output branch in
   whole fingers of XM3 and XM0, which holds at any vbp current, and XMR4
   is lengthened to match. The stage-2 count reads 5 clocks at tt, ss_cold
   and ff_hot, with the error settling at 3.2, -1.5 and 4.2 mV (schematic
   of mdac2, startup).

1.11 Stage-1 loop gain 15 dB low on the drawn mdac1.
   The extraction held 4.66 fF from outp to sump and 0.85 fF from outn to
   sump, and gain1_db read 47.3 dB against 62.4 dB (extracted and
   schematic, tt, loop). The coupling closed a second loop around ota1 that
   bypassed the break at fb. Most of it came from the inn track, which ran
   beside the outp track across half of ota1's channel, and the rest from
   the sump row beside the output rows above ota1. The inputs now share the
   channel row next to the pair, on met3 over a grounded met2 strip, below a
   grounded shield row, and the shield row above ota1 runs on over the sump
   row. The couplings read 0.051 fF (outp-sump), 0.079 fF (outn-sump),
   0.021 fF (outp-sumn) and none from fbp or fbn, and gain1_db reads 62.0,
   60.0 and 61.7 dB with pm1_deg 88.8, 92.4 and 88.0 at tt, ss_cold and
   ff_hot (extracted, loop).

1.12 Stage-1 output common mode held 58 mV high on the drawn mdac1.
   From either rail the CM error settled at 58 mV and cm_clocks1 read 99
   (extracted, tt, startup). The cmc track ran beside the phi2b track, and
   the cmc columns of the CMFB switch strips beside the phase and hold
   drops, 4.5 fF from phab and 0.9 fF from hold in all, so every phase edge
   stepped the output CM through the storage capacitors. cmc now has a
   channel row of its own between grounded shield rows and sits away from
   the drops in its strips; no phase or hold line couples more than 0.3 fF
   to it. The replica cascode XMR3 was 1.7 um against a 3 um XM7; both are
   now built of 1.5 um fingers, and ota1.sp lists the input pair, XM5, XM6
   and the replica as drawn, in equal fingers. cm_clocks1 reads 4 at tt and
   ff_hot, the error settling at -1.7 and 0.3 mV (extracted, startup).
   ss_cold still reads 99: the error settles at -5.2 mV, and the release
   case at -10.5 mV in the clock after the hold lets go.

1.13 Stage-1 settling of 0.0168% on the drawn mdac1 at ss_cold.
   The extraction adds about 100 fF to each summing node and 90 to 97 fF
   to each output, and at ss_cold the residue 10 ns before the end of phi2
   was 0.0168% from its end against the 0.01% row (0.0063% on the
   schematic with the estimated wire loads; residue bench, CI run of the
   drawn-block configuration). The bias cell now gives stage 1 7 uA
   instead of 5 uA, and every stage-1 current follows. Settling reads
   0.0099% at 6 uA and 0.0074% at 7 uA (extracted, ss_cold, residue). The
   stage-1 loop gain at 100 Hz falls to 59.5, 56.7 and 60.1 dB at tt,
   ss_cold and ff_hot (from 62.0, 60.0 and 61.7), with pm1_deg 89.2, 93.3
   and 88.2 (extracted, loop). The bias bench now holds bota1 to 7 uA and
   reads 2.5% at tt, because its output device is 1.4 units wide.

1.14 Back-end loop gain of 51.55 dB at ss, 1.7 V, 70 C (open).
   The row holds 52 dB, and the crossing run reads 51.55 dB, with the
   stage-2 loop at 51.6 dB (loop, crossing ss_hot_low, schematic of the
   scaled OTA). Slow devices, low supply and heat together lower the
   output resistance of the scaled OTA. A longer PMOS cascode would raise
   it, but its replica must then be matched again (failure 1.10), so the
   case stands in ``signoff/pending`` with its figure.

1.15 Stage-1 output common mode at -11.3 mV at ff, 1.7 V, 70 C.
   With the 7 uA stage-1 bias of failure 1.13 the output common mode of
   the drawn stage 1 settled at -11.3 mV from both rails at that crossing,
   so cm_clocks read 99 against 10 (startup, crossing ff_hot_low,
   extracted). With 5 uA it read 5 clocks. The OTA of failure 1.18, with
   its new replica, settles there at -0.3 mV in 6 clocks.

1.16 Bootstrapped switches holding 1.8 V devices at 2.5 V.
   XMT's gate was pulled to vssa through a cascode while its source rode
   at the input plus the bootstrap voltage, so XMT and XMKEEP held up to
   2.52 V at tt and 2.54 V at ff_hot, and the discharge cascode node was
   carried above vdda with nothing to pull it back. 18 to 24 of the 60
   switch FETs passed the kit's 1.95 V (stress bench, extracted). No
   bench printed a device voltage. XMT's gate is now pulled to the bottom
   plate, which is the input while the switch is on, the pull-downs of
   ctl sit under a cascode again, and a PMOS holds the discharge cascode
   node at vdda while on. off falls before on rises and the bottom plate
   is released last, XMBOFF is three times wider, the bootstrap capacitor
   is 200 fF, and 17 fF gate capacitors hold gatec, off and boff against
   the overlap kicks of the edges. The first cut of the new switch still
   reached 2.08 V at ff_hot from the overlap of on and off (schematic),
   and 1.98 V from the ctl track running beside the gate track (extracted),
   which now have vdda between them. The largest device voltage is now
   1.85 V at tt, 1.77 V at ss_cold and 1.93 V at ff_hot (stress bench,
   extracted), and the boost 1.45 to 1.62 V.

1.17 Bootstrapped switches grounding the input at turn-off.
   The first cut of failure 1.16 released the bottom-plate pull-down with
   the complement of on, which falls as soon as the sampling phase does,
   while the gate discharge waited for off, made from the shared sampb
   line. That line ran beside samp across the macro (90 fF between them)
   and rose 4.3 ns late at ss_cold, so for 4 ns the bottom plate was
   grounded while XMBIN still joined it to the input and the switch was
   still on into the amplification phase. The input dipped by 0.3 V, the
   stage-1 output common mode was thrown 130 mV off at the start of each
   amplification, and the start-up bench read -11.6 mV at its end, so
   cm_start went from 6 to 99 clocks at ss_cold (startup bench, extracted;
   CI run of 499ffea). The switch now makes off from phi1 itself (or2b),
   boff rises with off and falls with on (a21o), sampb and its inverter
   are gone, and samp is driven by and2b_2. At ss_cold the switch is off
   3.3 ns after phs falls, 0.7 ns before the next phase, and cm_start is
   6 clocks again (startup bench, extracted).

1.18 Stage-1 residue bent by 1.6 mV at the ends of its swing.
   At ss, 1.7 V and 70 C, with one output at 1.18 V and the other at
   0.58 V, the cascodes XM5 and XM6 kept 0.105 V and XM7 and XM8 0.134 V,
   while the sources XM3 and XM4 held 0.42 to 0.44 V and the sinks 0.45 to
   0.48 V. XM3 ran at a VDSAT of 0.42 V and the sinks near it, so 1.7 V had
   no room for both devices of either stack, and vbpc (0.12 V) and vbnc
   (1.36 V) gave what there was to the sources and sinks. The open-loop
   gain fell from 63 to 37 dB at the ends (scratch DC deck of ota1,
   schematic), and the residue bent by 1.4 to 1.6 mV from its best line
   against 1.2 mV (crossing ss_hot_low, residue read at the fall of
   stage 2's phi2e). No stack device now needs more than 0.22 V: XM3 and
   XM4 are 4 fingers of 5/0.5, XM5 and XM6 4/0.35, XM7 and XM8 2/0.5 and
   the sinks 3/3, 4 fingers each, and a 1/1 XMB4 and a 1.5/0.5 XMB5 place
   vbpc and vbnc so every device keeps 54 mV or more past VDSAT from 0.6
   to 1.2 V out at ss, tt and ff, 1.7 and 1.9 V, 0 and 70 C (same deck).
   The pair is 4/0.35 for 0.71 mS, which holds the input noise with the
   wider sinks, the replica is a quarter of one side in single fingers,
   and XMH1 is 2.5 um long to keep the release delay at the new vbp. At
   the end of amplification, with the outputs at 1.18 and 0.59 V, the
   least VDS - VDSAT reads 69, 74, 98 and 139 mV for the sources, PMOS
   cascodes, NMOS cascodes and sinks at ss_hot_low and 75, 87, 135 and
   91 mV at ff_hot_low (scratch residue deck, extracted). The residue
   reads 0.057 and 0.037 mV from its best line at ss_hot_low and
   ff_hot_low and 0.013 mV at tt, with settling at 0.0068, 0.0035 and
   0.0072% (residue bench reading 1 ns before the clock edge, extracted).
   gain1_db reads 56.9, 56.5 and 56.5 dB and pm1_deg 90.0, 95.1 and 88.9
   at tt, ss_cold and ff_hot (extracted, loop). The output common mode
   settles at 2.6, 3.0 and 3.1 mV at tt, ss_cold and ff_hot and -0.3 mV at
   ff_hot_low, with cm_start at 5, 5, 5 and 6 clocks (extracted, startup),
   which also closes failure 1.15. In the clean-clone CI run of a1f7aa4
   the residue read at the fall of phi2e is 0.071, 0.185 and 0.0047 mV
   from its lines at tt, ss_cold and ff_hot, cm_start 5 clocks at each,
   and the largest switch device voltage 1.83, 1.84 and 1.92 V (extracted).

2. Comparators, clocks and bias
-------------------------------

2.1 Wrong StrongARM decisions in simulation.
   At ngspice's default reltol with a 1 ns step the latch decided wrongly up
   to 50 mV from its threshold, because it resolves a few mV within 0.5 ns.
   The comparator bench sets reltol = 1e-4.

2.2 Thresholds pulled in by kickback.
   Kickback through the ladder taps moved the thresholds by more than 8 mV
   at +-150 mV and by more than 50 mV in the flash. Each tap input inside
   subadc and flash2 now has 1 pF of MIM, which leaves 2 to 2.5 mV.

2.3 Delay cells leaking 2.3 uA in power-down.
   At ss and 0 C the kit's dlygate4sd3_1 drew about 0.15 uA each, from an
   hvt PMOS model bin with negative parameters. The delay line uses
   clkdlybuf4s50_1 now, and the clock generator draws 0.003 uA in
   power-down.

2.4 Early phase lead of 0.75 ns.
   Two delay stages were too few. Ten per side give 2.5 ns at tt and 2.3 ns
   at ff_hot.

2.5 Bias outputs 3.25% low at ss_cold.
   The NMOS mirror's drain sat 0.3 V below the diode's. Wider NMOS and PMOS
   devices lowered both overdrives and left 2.7%.

2.6 Force reaching the outputs during the strobe.
   The strobe stays high until just after the next clock edge, at which the
   controller launches force1 and force2, so a register open for the whole
   strobe let a force change through. A write window made of a long-channel
   inverter and a 32 fF MIM capacitor now closes the register 8 to 10 ns
   after the strobe rises. With the window tied open the comparator bench
   counts 10 force errors, with it none.

2.7 Phase drivers leaking 2.4 uA in power-down at ff_hot.
   The first custom drivers used standard-Vt PMOS devices. Every PMOS in
   clkgen and subadc is now hvt, and clkgen leaks 0.0095 uA.

2.8 Non-overlap of 1.86 ns at tt.
   The first two-inverter delay was too short (early lead 0.89 ns). Longer
   channels (L of 3, 2, 2 and 0.5 um) give 3.07 ns at tt and 2.65 ns at
   ff_hot.

2.9 Slow phase edges at ss_cold.
   A 30 um hvt PMOS driver rose in 1.30 ns into 2 pF. A 40 um device gives
   0.99 ns.

3. References and trim DACs
---------------------------

3.1 refn 30 mV below target.
   A servo input pair degenerated with 150 kOhm had a DC gain near 15. The
   pair is now undegenerated with cascoded sinks, and the error is under
   2 mV.

3.2 Replicas 17 mV off the main buffers.
   Replicas scaled by width, with devices under 1 um and resistors of
   unequal length, did not track. Each main buffer is now five copies of its
   replica.

3.3 Trim current loading the replica.
   Trim current drawn through the replica's sense resistor doubled the step,
   and the NMOS replica could not source it (refn 89 mV high at code 0). A
   fifth of the trim current now enters a degenerated source node of the
   servo pair, so the replica carries no trim load.

3.4 Replica and servo loops at 24 to 55 degrees.
   The servo crossover sat near the replica bandwidth. Smaller replica
   decoupling and more compensation on the vcm servo put every loop at 69
   degrees or more at three corners.

3.5 Reference error of 0.05% at ss_cold.
   With 60 pF on refp the buffer had not recovered by the end of the
   amplification phase. Halving the decoupling doubled the FVF crossover and
   gave 0.029%.

3.6 Reference wake of 5 to 6 clocks.
   Follower gates resting on the off rail in power-down let the shunts drive
   the outputs to the rails at release. The shunts are now cut at their
   supply ends, with the followers left on, and the wake takes 3 clocks.

3.7 Slow trim DAC start.
   The start window was spent charging a heavy PMOS start mirror (about
   330 ns). The start source is now a short-channel device.

3.8 Trim gate line pulled 20 to 40 mV when the start window closed.
   The channel charge of a start diode switched at one terminal was drawn
   from the line. The switch now isolates the whole start diode.

3.9 Complementary trim steering failed at ss_cold.
   The refbuf's PMOS trim diodes hold outn at 0.54 to 0.70 V, where a PMOS
   switch with its bulk at vdda cannot pass 0.1 uA, so the unit node fell
   to 3 mV and the span to 1.98% at tt. The outn switch is now an NMOS on a
   shared steer line.

3.10 Trim units in triode.
   A steer gate tied to the bias pin left the unit drains at 18 to 89 mV. A
   small diode branch now sets the steer line about 0.35 V above the switch
   threshold.

3.11 Reference domain error of 1.4% to 4.3% with mismatch (open).
   The servos hold the replicas, so the offset between each replica
   follower and its main follower, 6.3 mV for refp and 4.5 mV for refn at
   one sigma, reaches refp - refn unseen, and the servo mirrors of 2 to
   14 um2 add 2 to 3 mV each (refbuf bench, tt, 8 seeds, schematic; the
   terms from a one-sigma shift of each device at nominal). A version whose
   refp and refn servos sensed the main outputs, with pairs and mirrors of
   32 to 288 um2, met the row with 0.44% at the worst seed. Its servos held
   the mean of the loaded outputs, so the reference error under the DAC
   load rose from 0.003% to 0.12% at tt, a signal-dependent error that the
   trim cannot remove, and the stage-1 settling error reached 0.0091%
   against 0.0010% (residue bench, tt, schematic). That version was not
   kept, and the row stays open. The four attempts are recorded in
   ``signoff/attempts/reference_mismatch-1.txt`` to ``-4.txt``. A servo
   that samples the main output at the end of amplification, or replicas
   matched to the main followers, is the next step.

3.12 Trim span of 1.68% at ss, 1.7 V, 0 C with low R and C.
   The span follows the res_high_po corner, and at that crossing both
   stages read 1.68% against the 2.0% row (trimspan, schematic of refbuf,
   crossing run). The sense side of each servo now takes two sevenths of
   the trim current instead of a fifth. The spans read 3.80% at tt and
   2.34% at that crossing (trimspan, tt and ss_cold_lowrc), and a step now
   moves the reference by about 0.06%. The sense side later took four
   sevenths, which doubled the span (failure 5.1). The crossing was not
   run again after that change.

4. Testbenches
--------------

4.1 Residue bench past 30 minutes.
   ngspice limits its internal step to the print step when no maximum is
   given, so a 0.1 ns print step forced 10 points a nanosecond over 7.65 us
   of about 2400 devices. The transient now states a maximum step (1 ns in
   the residue bench, 2 ns in the whole-converter benches) and uses KLU,
   which cut a 200 ns stretch from about 2000 points to 270.

4.2 Whole-converter benches past 45 minutes.
   ngspice expands every kit transistor with its own copies of the model
   bins, which took 154 s for the 2400 devices of the residue bench and grew
   faster than the device count. The converter held about 4800 devices, and
   the adc bench did not finish within 45 minutes. The subadc (162 to 94
   devices), the clock generator (626 to 76) and the trim DAC (661 to 401)
   were rebuilt with fewer devices and the same function.

4.3 Residue scattered by 1.4 mV.
   At ngspice's default reltol of 1e-3 the stage-1 residue moved by up to
   1.4 mV from one input to the next, with no bow, because Newton stops
   within about 0.9 mV on a 0.9 V node and the summing nodes keep that
   error as charge. The residue bench runs at reltol 1e-4, where the row
   reads 0.40 mV at tt, 0.50 mV at ss_cold and 0.42 mV at ff_hot (CI run
   of the sign-off configuration). The first run is kept in
   signoff/attempts/residue-1.txt.

4.4 Start-up count capped under its limit.
   The start-up bench reported 8 clocks when a level was never reached,
   which would pass a limit of 10. It now reports 99 in that case.

4.5 Residue bench over its CPU target.
   Thirty input levels and two more loads for the trim codes took 25 to 32
   minutes a corner (CI run of 2026-12-20). The bench now converts five
   levels a comparator segment, 15 in all, and the trim codes moved to the
   trimspan bench. At tt on the schematic the row reads 0.24 mV against
   0.40 mV before, because a line through five points leaves smaller
   distances than one through ten; settling reads 0.0010% against 0.0011%
   (signoff sim, residue, tt, schematic, 14699 timepoints).

4.6 Whole-converter decisions that depend on the integrator.
   A reference run of the reordered adc bench at reltol 1e-4 (ff_hot,
   schematic, 19592 timepoints, 22.5 CPU-minutes) was compared decision by
   decision with three cheaper settings, counting the raw decisions of the
   sixteen converted levels (samples 5 on) with ``yamrefpipe.compare``.
   The default settings (6966 timepoints, 10.9 CPU-minutes) differed in 71
   decisions, although no code moved by more than one LSB. Gear
   integration (11565 timepoints, 14.7 CPU-minutes) and reltol 3e-4 (12543
   timepoints, 15.0 CPU-minutes) differed in none. The adc and wake
   benches use gear integration. All four runs gave error_lsb between 0.71
   and 0.75. The start-up conversions of the first level (samples 0 to 4)
   differed under every setting and are not read by the bench.

4.7 Comparator ramps too narrow for mismatch.
   The threshold ramps spanned 16 mV about each nominal threshold, so a
   seed with a larger offset would have read the ramp's end. They now span
   160 mV in 5 mV steps, and a threshold outside its ramp reads 999 mV.
   The nominal figures are now quantised to 5 mV (2.0 mV before, 0 to
   5 mV now at tt). The decision delay at 5 mV overdrive and the forced
   sequence's first two strobes are only meaningful without mismatch,
   because a seed's offset can exceed that overdrive.

4.8 Trim codes lost after the first transient.
   The trimspan bench read the supply from a vector of the first plot,
   which was no longer current after the second transient, so 254 alter
   commands failed and no span was measured. The level is now kept in a
   control variable.

4.9 dacstep and trimspan over their CPU targets.
   The first calibration sequence read each stage's second forced pair and
   took 8.6 clocks (7425 timepoints, dacstep) and 6.5 clocks a code
   (5774 timepoints, trimspan). Stage 2 now takes its pair from the
   conversion sampled in the period that cal rises, both stages read their
   first pair, and the runs are 6.6 and 5.1 clocks (5712 and 4512
   timepoints). A truncation tolerance of 20 then cut dacstep to 4142
   timepoints, with its figures within 0.001% of the default's (tt,
   schematic).

4.10 Seeded runs out of memory.
   A seeded ``signoff sim`` starts every seed at once. Two seeded dacstep
   runs side by side (18 ngspice processes of 1.5 GB) exceeded the 24 GB of
   the machine, and the kernel killed one run. CI runs the two
   configurations with six and three cores, which keeps at most nine
   simulations in memory.

5. Model, controller and flow
-----------------------------

5.1 Calibration that stops at a rail in half the seeds (open).
   The model bench's block runs put a calibrated stage's reference domain
   up to 7.4% from the back-end domain (seed 2 at tt), while the trim span
   is about 3.8% each way at tt. In 4 of the 8 seeds at tt and ss_cold,
   and 2 at ff_hot, a trim code stops at 0 or 127, and the model gives
   45.4 dB and 3.74 LSB at the worst seed (model bench of the clean-clone
   CI run, ss_cold seed 2, block runs with mdac1 extracted). The cause is
   failure 3.11. A doubled span met the rows at every tt seed in
   the model on edited tables.

   The sense side of each refbuf servo was then biased again to take four
   sevenths of the trim current instead of two. The refp sense sources
   carry 6 uA, the pairs and loads were resized for the larger current and
   source offset, 2:1 mirrors hold the servo output branches at their
   former currents, and the servo capacitors are 0.8 pF. The span doubled
   to 7.8% at tt, 6.5% at ss_cold and 9.1% at ff_hot, and the loops keep at
   least 66.7 degrees at codes 0, 64 and 127 (trimspan and scratch copies
   of the refbuf bench, schematic). The model bench met the three rows at
   every seed at tt (58.7 dB, 0.54 LSB and 4952 conversions at the worst)
   and ff_hot (58.9 dB, 0.75 LSB and 4490 conversions), and in 6 of 8 seeds
   at ss_cold. Seeds 2 and 6 at ss_cold still stop at code 0 and read 52.0
   dB and 1.73 LSB at the worst, because the untrimmed stage-2 step of seed
   2 lies 7.8% from its weight against 6.6% of span (model bench, block
   runs with mdac1 extracted). The four attempts are in
   ``signoff/attempts/calibration_range-1.txt`` to ``-4.txt``.

5.2 INL read on over-range codes.
   The model's INL first counted every transition of a ramp to 1.01 of
   full scale. At ss_cold the lowest codes, reached only beyond -0.6 V
   where the stage outputs pass 0.6 V, bent the fit and read 1.06 LSB.
   INL is now taken over the transitions inside the full-scale input, and
   codes already passed at the ramp's start have no transition.

5.3 Noiseless cal inputs on a decision level.
   The controller vectors' pairs with a difference equal to the weight put
   the model's back-end residue exactly on a flash threshold, so rounding
   decided the votes. That sequence now adds a quarter LSB to the input.

5.4 Asynchronous reset against falling-edge registers.
   The controller clears its registers of both clock edges from rst_n
   directly. Constrained as a plain input, the falling-edge registers
   missed recovery by about 60 ns in the flow's first run. The flow now
   treats rst_n as asynchronous with a 10 ns release budget, and the
   datasheet requires the system to release rst_n clear of both clock
   edges. A reset synchroniser inside the controller would remove that
   requirement.

5.5 Back-end stage loaded by a powered-down MDAC.
   The first back-end transfer deck loaded mdacbe with a powered-down
   copy, whose floating top plates kicked the output and read 0.11%
   settling error and 1.35 mV of memory after a full-scale reversal. The
   model's stage decks now load each stage with the next stage's C1 + C2
   taken from the capacitor deck. The real load lies between the two, so
   the back-end settling term (0.011% at tt, 0.045% at ss_cold) is a lower
   bound.

5.6 Power-down bench hung on a missing controller image.
   The powerdown deck includes the converter fixture, which now holds the
   controller through d_cosim, but it did not build the controller's
   Icarus image, and d_cosim waits without end for an image it cannot
   open. In the clean-clone CI run the bench ran 10 minutes without
   progress and was stopped. The deck now builds the image before its run
   and stops when the build fails, as the adc and wake decks do, and read
   0.34 uA at ff_hot (powerdown bench, run on its own).

5.7 Whole-converter runs slowed by the controller's XSPICE devices.
   With the controller in the loop through d_cosim, the adc bench took
   28580 timepoints at tt against 12640 before, and the adc and wake
   benches 1.4 to 1.6 times the CPU time. ngspice lowers trtol from 7 to 1
   in any deck that holds an XSPICE device and ignores a trtol option
   there. A small RC deck with one d_pullup added showed the same rise,
   and no trtol value changed its step count. The whole-converter decks
   now set xtrtol=7, the truncation tolerance under which gear integration
   was checked against the reltol 1e-4 reference (failure 4.6). At tt the
   adc bench then took 13202 timepoints and 21.0 CPU-minutes, and its
   sixteen codes and error_lsb (0.75 LSB) equal those of the run at
   trtol 1. Three raw decisions at edges 10 and 11 differ, which the
   redundancy absorbs (``yamrefpipe.compare``, schematic with mdac1
   extracted). At ff_hot a reference run at reltol 1e-4 (30128
   timepoints) gave the same sixteen codes and error_lsb (0.79 LSB) as
   the runs at trtol 7 (12833 timepoints) and trtol 1 (26495 timepoints).
   The trtol-1 run matched every raw decision of the reference, while the
   trtol-7 run differs in three back-end decisions at edge 21 (stages 7
   and 8), on residues that the near-threshold levels put close to a
   comparator threshold. So the adc bench at trtol 7 no longer meets the
   stricter test of failure 4.6 (no differing decision), only the test
   that every code agrees. The wake bench took 12392 timepoints and 18.8
   CPU-minutes and read 12 clocks, as before. The wake run also ends 1 us
   earlier, 26 clocks after release.

   Runs: the adc and wake figures at tt and ff_hot come from
   ``signoff sim signoff/yamrefpipe.toml adc --corner tt`` (and
   ``--corner ff_hot``, and ``wake --corner tt``) before the refbuf change
   of failure 5.1. The trtol-1 and reltol 1e-4 runs are copies of those
   run decks with only that setting changed, run through ngspice on one
   core each. The 28580 and 12640 timepoints and the 1.4 to 1.6 times come
   from the clean-clone CI run of db3b8f4 and the run before d_cosim.
