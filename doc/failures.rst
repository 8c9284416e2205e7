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
