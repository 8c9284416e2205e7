* ============================================================================
* clkgen.sp   non-overlapping phases, early phases and strobes
* ============================================================================

.subckt clkgen clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb st1 st2 vdda vssa

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
* Gate the clock at the input so nothing behind it toggles in power-down.
Xgate pd clk vssa vssa vdda vdda clkon sky130_fd_sc_hd__and2b_1 ; minimum, the only gate that sees clk in power-down
Xinv  clkon  vssa vssa vdda vdda clkoff sky130_fd_sc_hd__inv_1 ; minimum, drives two gate inputs

* ----------------------------------------------------------------------------
* Non-overlap latch
* ----------------------------------------------------------------------------
* Each side waits for the other's loaded output line to fall. clkoff is high
* in power-down and would let phi2 run high, so pd is a third input there.
Xnor1 clkoff phi2      vssa vssa vdda vdda set1 sky130_fd_sc_hd__nor2_1 ; minimum, drives the delay line
Xnor2 clkon  phi1   pd vssa vssa vdda vdda set2 sky130_fd_sc_hd__nor3_1 ; minimum, drives the delay line

* ----------------------------------------------------------------------------
* Early edge delay
* ----------------------------------------------------------------------------
* dlygate4sd3_1 is avoided because one of its hvt PMOS bins has invalid
* parameters at ss and 0 C and drew 0.15 uA a cell in power-down.
Xdly1_1  set1       vssa vssa vdda vdda delay1_1   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly1_2  delay1_1   vssa vssa vdda vdda delay1_2   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly1_3  delay1_2   vssa vssa vdda vdda delay1_3   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly1_4  delay1_3   vssa vssa vdda vdda delay1_4   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly1_5  delay1_4   vssa vssa vdda vdda delay1_5   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly1_6  delay1_5   vssa vssa vdda vdda delay1_6   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly1_7  delay1_6   vssa vssa vdda vdda delay1_7   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly1_8  delay1_7   vssa vssa vdda vdda delay1_8   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly1_9  delay1_8   vssa vssa vdda vdda delay1_9   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly1_10 delay1_9   vssa vssa vdda vdda late1      sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead

Xdly2_1  set2       vssa vssa vdda vdda delay2_1   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly2_2  delay2_1   vssa vssa vdda vdda delay2_2   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly2_3  delay2_2   vssa vssa vdda vdda delay2_3   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly2_4  delay2_3   vssa vssa vdda vdda delay2_4   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly2_5  delay2_4   vssa vssa vdda vdda delay2_5   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly2_6  delay2_5   vssa vssa vdda vdda delay2_6   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly2_7  delay2_6   vssa vssa vdda vdda delay2_7   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly2_8  delay2_7   vssa vssa vdda vdda delay2_8   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly2_9  delay2_8   vssa vssa vdda vdda delay2_9   sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead
Xdly2_10 delay2_9   vssa vssa vdda vdda late2      sky130_fd_sc_hd__clkdlybuf4s50_1 ; 0.3 ns a stage, ten set the early lead

* Early phases rise with the main phase and fall with the undelayed edge.
* The main phase goes through an equal AND gate with tied inputs to match.
Xand1e set1  late1 vssa vssa vdda vdda early1 sky130_fd_sc_hd__and2_1 ; minimum, drives two gates
Xand1  late1 late1 vssa vssa vdda vdda main1  sky130_fd_sc_hd__and2_1 ; same cell as Xand1e for equal rising delay
Xand2e set2  late2 vssa vssa vdda vdda early2 sky130_fd_sc_hd__and2_1 ; minimum, drives two gates
Xand2  late2 late2 vssa vssa vdda vdda main2  sky130_fd_sc_hd__and2_1 ; same cell as Xand2e for equal rising delay

* ----------------------------------------------------------------------------
* Complements
* ----------------------------------------------------------------------------
Xcmp1  main1  vssa vssa vdda vdda main1b  sky130_fd_sc_hd__inv_2 ; drives one buf_16 input
Xcmp1e early1 vssa vssa vdda vdda early1b sky130_fd_sc_hd__inv_2 ; drives one buf_16 input
Xcmp2  main2  vssa vssa vdda vdda main2b  sky130_fd_sc_hd__inv_2 ; drives one buf_16 input
Xcmp2e early2 vssa vssa vdda vdda early2b sky130_fd_sc_hd__inv_2 ; drives one buf_16 input

* ----------------------------------------------------------------------------
* Phase drivers, 2 pF a line
* ----------------------------------------------------------------------------
Xdrv1   main1   vssa vssa vdda vdda phi1   sky130_fd_sc_hd__buf_16 ; 2 pF budget, edges under 1 ns
Xdrv1b  main1b  vssa vssa vdda vdda phi1b  sky130_fd_sc_hd__buf_16 ; 2 pF budget, edges under 1 ns
Xdrv1e  early1  vssa vssa vdda vdda phi1e  sky130_fd_sc_hd__buf_16 ; 2 pF budget, edges under 1 ns
Xdrv1eb early1b vssa vssa vdda vdda phi1eb sky130_fd_sc_hd__buf_16 ; 2 pF budget, edges under 1 ns
Xdrv2   main2   vssa vssa vdda vdda phi2   sky130_fd_sc_hd__buf_16 ; 2 pF budget, edges under 1 ns
Xdrv2b  main2b  vssa vssa vdda vdda phi2b  sky130_fd_sc_hd__buf_16 ; 2 pF budget, edges under 1 ns
Xdrv2e  early2  vssa vssa vdda vdda phi2e  sky130_fd_sc_hd__buf_16 ; 2 pF budget, edges under 1 ns
Xdrv2eb early2b vssa vssa vdda vdda phi2eb sky130_fd_sc_hd__buf_16 ; 2 pF budget, edges under 1 ns

* ----------------------------------------------------------------------------
* Strobes
* ----------------------------------------------------------------------------
* Each strobe rises once its loaded early line has fallen and ends at the
* next clock edge, which also resets the comparators.
Xst1 phi1e clkon pd vssa vssa vdda vdda strobe1 sky130_fd_sc_hd__nor3_1 ; minimum, drives one buf_8
Xst2 phi2e clkoff   vssa vssa vdda vdda strobe2 sky130_fd_sc_hd__nor2_1 ; minimum, drives one buf_8
Xdrvs1 strobe1 vssa vssa vdda vdda st1 sky130_fd_sc_hd__buf_8 ; 11 comparators, about 0.2 pF
Xdrvs2 strobe2 vssa vssa vdda vdda st2 sky130_fd_sc_hd__buf_8 ; 11 comparators, about 0.2 pF

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_clkon  clkon  vssa 2f ; wire
cw_clkoff clkoff vssa 2f ; wire
cw_set1   set1   vssa 2f ; wire
cw_set2   set2   vssa 2f ; wire

.ends clkgen
