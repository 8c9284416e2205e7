* ============================================================================
* flash2.sp   2-bit flash at 0 and +-Vref/2
* ============================================================================

.subckt flash2 inp inn tap2 tap4 tap6 strobe raw2 raw1 raw0 vdda vssa

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
Xcmp2 inp inn tap6 tap2 strobe code2 code2b vdda vssa strongarm
Xcmp1 inp inn tap4 tap4 strobe code1 code1b vdda vssa strongarm
Xcmp0 inp inn tap2 tap6 strobe code0 code0b vdda vssa strongarm

* ----------------------------------------------------------------------------
* Tap decoupling
* ----------------------------------------------------------------------------
* Kickback pulls the thresholds in through the ladder, as in subadc.
XCtap6 tap6 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, threshold shift 2.5 mV at tt
XCtap4 tap4 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, matches XCtap6
XCtap2 tap2 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, matches XCtap6

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
Xdrv2 code2 vssa vssa vdda vdda raw2 sky130_fd_sc_hd__buf_1 ; 10 fF controller input plus wire
Xdrv1 code1 vssa vssa vdda vdda raw1 sky130_fd_sc_hd__buf_1 ; 10 fF controller input plus wire
Xdrv0 code0 vssa vssa vdda vdda raw0 sky130_fd_sc_hd__buf_1 ; 10 fF controller input plus wire

.ends flash2
