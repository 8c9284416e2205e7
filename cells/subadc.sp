* ============================================================================
* subadc.sp   1.5-bit sub-ADC with forced decisions
* ============================================================================

.subckt subadc inp inn taphi taplo strobe force_en force_val dp dz dn raw1 raw0 vdda vssa

* ----------------------------------------------------------------------------
* Comparators at +Vref/4 and -Vref/4
* ----------------------------------------------------------------------------
Xcmphi inp inn taphi taplo strobe high highb vdda vssa strongarm
Xcmplo inp inn taplo taphi strobe low  lowb  vdda vssa strongarm

* ----------------------------------------------------------------------------
* Tap decoupling
* ----------------------------------------------------------------------------
* Every strobe draws gate charge from the taps, more from the higher tap
* because its devices conduct harder. Through the ladder's kilohm taps this
* pulled the thresholds in by tens of mV, so each tap is decoupled here.
XCtaphi taphi vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, threshold shift 2 mV at tt (4.5 mV with 0.5 pF)
XCtaplo taplo vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, matches XCtaphi

* ----------------------------------------------------------------------------
* Force register
* ----------------------------------------------------------------------------
* The force inputs are sampled by the strobe, so they act on the decision
* taken at that edge and a later change of force_en or force_val never
* reaches the outputs between strobes.
Xregen  strobe force_en  vssa vssa vdda vdda forced   sky130_fd_sc_hd__dfxtp_1 ; minimum flop, samples force_en at the strobe
Xregval strobe force_val vssa vssa vdda vdda forceval sky130_fd_sc_hd__dfxtp_1 ; minimum flop, samples force_val at the strobe

* ----------------------------------------------------------------------------
* Decision select
* ----------------------------------------------------------------------------
Xsel1 high forceval forced vssa vssa vdda vdda code1 sky130_fd_sc_hd__mux2_1 ; minimum mux, 5 fF load
Xsel0 low  forced          vssa vssa vdda vdda code0 sky130_fd_sc_hd__or2_1 ; minimum gate, 5 fF load

* ----------------------------------------------------------------------------
* DAC decode
* ----------------------------------------------------------------------------
* A bubble (code 10) decodes to dz, so dp and dn are never high together.
Xdecp code1 code0 vssa vssa vdda vdda decp sky130_fd_sc_hd__and2_1 ; minimum gate, drives one buffer
Xdecn code1 code0 vssa vssa vdda vdda decn sky130_fd_sc_hd__nor2_1 ; minimum gate, drives one buffer
Xdecz code1 code0 vssa vssa vdda vdda decz sky130_fd_sc_hd__xor2_1 ; minimum gate, drives one buffer

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
Xdrvp decp  vssa vssa vdda vdda dp   sky130_fd_sc_hd__buf_2 ; 50 fF of DAC switch gates in under 0.2 ns
Xdrvz decz  vssa vssa vdda vdda dz   sky130_fd_sc_hd__buf_2 ; 50 fF of DAC switch gates in under 0.2 ns
Xdrvn decn  vssa vssa vdda vdda dn   sky130_fd_sc_hd__buf_2 ; 50 fF of DAC switch gates in under 0.2 ns
Xdrv1 code1 vssa vssa vdda vdda raw1 sky130_fd_sc_hd__buf_1 ; 10 fF controller input plus wire
Xdrv0 code0 vssa vssa vdda vdda raw0 sky130_fd_sc_hd__buf_1 ; 10 fF controller input plus wire

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_code1 code1 vssa 2f ; wire
cw_code0 code0 vssa 2f ; wire
cw_high  high  vssa 1f ; wire
cw_low   low   vssa 1f ; wire

.ends subadc
