* ============================================================================
* refbuf.sp   FVF reference buffers with replica servo
* ============================================================================

.subckt refbuf refp_in refn_in cm_in trimp trimn bias pd refp refn vcm tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdda vssa

* ----------------------------------------------------------------------------
* Power-down and bias
* ----------------------------------------------------------------------------
XPD     pd vssa vssa vdda vdda pdb sky130_fd_sc_hd__inv_1 ; smallest inverter
XB0     bias     bias     vssa     vssa   sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58 ; input diode, 5 uA, gm/ID 18, pin near 0.62 V
XB1     bias     pd       vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; holds the bias line low in pd
XB2     pbias    bias     vssa     vssa   sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58 ; 5 uA into the PMOS diode
XB3     pbias    pbias    vdda     vdda   sky130_fd_pr__pfet_01v8     w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58 ; PMOS diode, 5 uA, gm/ID 15
XB4     pbias    pdb      vdda     vdda   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; holds the PMOS line high in pd

* ----------------------------------------------------------------------------
* refp: PMOS FVF, sources the DAC and ladder current
* ----------------------------------------------------------------------------
* In pd the shunt and the assist are cut at their supply ends and the follower
* gates rest on the rail that leaves the followers on. The outputs then start
* from their gates at wake instead of overshooting to a rail.
XP1     x_p      gate_p   refp     vdda   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=5 ; follower, gm/ID 13, 14 uA, gm 0.18 mS
XP2     refp     g2_p     s2_p     vdda   sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=5 ; shunt, gm/ID 11, 30 uA, gm 0.33 mS
XRP1    x_p      xr_p     vssa   sky130_fd_pr__res_high_po w=0.35 l=295 m=5 ; 55 k low-impedance X node, loop gain about 10
XRP2    x_p      g2_p     vssa   sky130_fd_pr__res_high_po w=1 l=2 ; 1 k gate stopper, opened by the stability bench
XP3     xr_p     pdb      vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; cuts the X resistor in pd
XP4     s2_p     pd       vdda     vdda   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=5 ; cuts the shunt in pd
XP6     a_p      pdb      vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=5 ; cuts the assist in pd
XP5     a_p      gate_p   refp     vdda   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=5 ; sink assist, 3 uA, slews refp down at wake
XCP     refp     vssa     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17 ; 30 pF, FVF crossover near 10 MHz
cw_refp refp vssa 200f ; wire

* ----------------------------------------------------------------------------
* refn: NMOS FVF, sinks the DAC and ladder current
* ----------------------------------------------------------------------------
XN1     x_n      gate_n   refn     vssa   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  m=5 ; follower, gm/ID 13, 15 uA, gm 0.19 mS
XN2     refn     g2_n     s2_n     vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.6  ad=0.29  as=0.29  pd=2.58  ps=2.58  m=5 ; shunt, VGS 0.8 for follower headroom, 30 uA, gm 0.3 mS
XRN1    xr_n     x_n      vssa   sky130_fd_pr__res_high_po w=0.35 l=359.6 m=5 ; 67 k low-impedance X node, X at 0.8 V
XRN2    x_n      g2_n     vssa   sky130_fd_pr__res_high_po w=1 l=2 ; 1 k gate stopper, opened by the stability bench
XN3     xr_n     pd       vdda     vdda   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; cuts the X resistor in pd
XN4     s2_n     pdb      vssa     vssa   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  m=5 ; cuts the shunt in pd
XN6     a_n      pd       vdda     vdda   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=5 ; cuts the assist in pd
XN5     a_n      gate_n   refn     vssa   sky130_fd_pr__nfet_01v8_lvt w=1.6  l=2    ad=0.464 as=0.464 pd=3.78  ps=3.78  m=5 ; source assist, 3 uA, slews refn up at wake
XCN     refn     vssa     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17 ; 30 pF
cw_refn refn vssa 200f ; wire

* ----------------------------------------------------------------------------
* vcm: PMOS FVF
* ----------------------------------------------------------------------------
XC1     x_c      gate_c   vcm      vcm    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58  m=5 ; follower in its own well for gate headroom, 8 uA
XC2     vcm      g2_c     vdda     vdda   sky130_fd_pr__pfet_01v8     w=1    l=1.1  ad=0.29  as=0.29  pd=2.58  ps=2.58  m=5 ; shunt, VSG 1.2 keeps X below 0.75 V, 11 uA
XRC1    x_c      xr_c     vssa   sky130_fd_pr__res_high_po w=0.35 l=402.7 m=5 ; 75 k, X at 0.6 V
XRC2    x_c      g2_c     vssa   sky130_fd_pr__res_high_po w=1 l=2 ; 1 k gate stopper, opened by the stability bench
XC3     xr_c     pdb      vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; cuts the X resistor in pd
XC4     x_c      pdb      vdda     vdda   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; turns the shunt off in pd
XC5     vssa     gate_c   vcm      vcm    sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=5 ; sink assist, 3 uA
XCC     vcm      vssa     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17 ; 30 pF
cw_vcm  vcm  vssa 200f ; wire

* ----------------------------------------------------------------------------
* Threshold ladder
* ----------------------------------------------------------------------------
XL1     tap1     refn     vssa   sky130_fd_pr__res_high_po w=1 l=17.3 ; 6 k segment, 12.5 uA ladder
XL2     tap2     tap1     vssa   sky130_fd_pr__res_high_po w=1 l=17.3 ; matched segment
XL3     tap3     tap2     vssa   sky130_fd_pr__res_high_po w=1 l=17.3 ; matched segment
XL4     tap4     tap3     vssa   sky130_fd_pr__res_high_po w=1 l=17.3 ; matched segment
XL5     tap5     tap4     vssa   sky130_fd_pr__res_high_po w=1 l=17.3 ; matched segment
XL6     tap6     tap5     vssa   sky130_fd_pr__res_high_po w=1 l=17.3 ; matched segment
XL7     tap7     tap6     vssa   sky130_fd_pr__res_high_po w=1 l=17.3 ; matched segment
XL8     refp     tap7     vssa   sky130_fd_pr__res_high_po w=1 l=17.3 ; matched segment
cw_tap1 tap1 vssa 20f ; wire
cw_tap2 tap2 vssa 20f ; wire
cw_tap3 tap3 vssa 20f ; wire
cw_tap4 tap4 vssa 20f ; wire
cw_tap5 tap5 vssa 20f ; wire
cw_tap6 tap6 vssa 20f ; wire
cw_tap7 tap7 vssa 20f ; wire

* ----------------------------------------------------------------------------
* Replicas at one fifth
* ----------------------------------------------------------------------------
* Each replica is one unit of its main FVF, which is built from five units.
XPR1    xq_p     gate_p   rep_p    vdda   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; replica unit
XPR2    rep_p    g2q_p    s2_pR    vdda   sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; replica unit
XRPR1   xq_p     xqr_p    vssa   sky130_fd_pr__res_high_po w=0.35 l=295 ; 275 k
XRPR2   xq_p     g2q_p    vssa   sky130_fd_pr__res_high_po w=1 l=2 ; 1 k gate stopper, opened by the stability bench
XPR3    xqr_p    pdb      vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; cuts the X resistor in pd
XPR4    s2_pR    pd       vdda     vdda   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; cuts the shunt in pd
XPR6    a_pR     pdb      vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; cuts the assist in pd
XPR5    a_pR     gate_p   rep_p    vdda   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; replica unit
XCPR    rep_p    vssa     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 ; 5.4 pF

XNR1    xq_n     gate_n   rep_n    vssa   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; replica unit
XNR2    rep_n    g2q_n    s2_nR    vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.6  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; replica unit
XRNR1   xqr_n    xq_n     vssa   sky130_fd_pr__res_high_po w=0.35 l=359.6 ; 335 k
XRNR2   xq_n     g2q_n    vssa   sky130_fd_pr__res_high_po w=1 l=2 ; 1 k gate stopper, opened by the stability bench
XNR3    xqr_n    pd       vdda     vdda   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; cuts the X resistor in pd
XNR4    s2_nR    pdb      vssa     vssa   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; cuts the shunt in pd
XNR6    a_nR     pd       vdda     vdda   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; cuts the assist in pd
XNR5    a_nR     gate_n   rep_n    vssa   sky130_fd_pr__nfet_01v8_lvt w=1.6  l=2    ad=0.464 as=0.464 pd=3.78  ps=3.78  ; replica unit
XCNR    rep_n    vssa     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 ; 9 pF

XCR1    xq_c     gate_c   rep_c    rep_c  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; replica unit
XCR2    rep_c    g2q_c    vdda     vdda   sky130_fd_pr__pfet_01v8     w=1    l=1.1  ad=0.29  as=0.29  pd=2.58  ps=2.58  ; replica unit
XRCR1   xq_c     xqr_c    vssa   sky130_fd_pr__res_high_po w=0.35 l=402.7 ; 375 k
XRCR2   xq_c     g2q_c    vssa   sky130_fd_pr__res_high_po w=1 l=2 ; 1 k gate stopper, opened by the stability bench
XCR3    xqr_c    pdb      vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; cuts the X resistor in pd
XCR4    xq_c     pdb      vdda     vdda   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; turns the shunt off in pd
XCR5    vssa     gate_c   rep_c    rep_c  sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; replica unit
XCCR    rep_c    vssa     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1 ; 1.8 pF

XLR     rep_p    rep_n    vssa   sky130_fd_pr__res_high_po w=1 l=737.3 ; 240 k, ladder current / 5

* ----------------------------------------------------------------------------
* Sense resistors
* ----------------------------------------------------------------------------
XTP     rep_p    sense_p  vssa   sky130_fd_pr__res_high_po w=1 l=2 ; 1 k, opened by the stability bench
XTN     rep_n    sense_n  vssa   sky130_fd_pr__res_high_po w=1 l=2 ; 1 k, opened by the stability bench
XTC     rep_c    sense_c  vssa   sky130_fd_pr__res_high_po w=1 l=2 ; 1 k, opened by the stability bench

* ----------------------------------------------------------------------------
* Servo amplifiers
* ----------------------------------------------------------------------------
XB5     ncas     pbias    vdda     vdda   sky130_fd_pr__pfet_01v8     w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58 ; 3 uA for the cascode bias
XB6     ncas     ncas     vssa     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; VGS near 1.0 V, leaves 0.3 V under the cascodes

XSp1    sa_p     sense_p  src_p    vssa   sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58  ; long for a high VGS, saturated at ss_cold and full trim, 2.4 to 6 uA
XSp2    sb_p     refp_in  tail_p   vssa   sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58  ; matched pair
XSp3    src_p    bias     vssa     vssa   sky130_fd_pr__nfet_01v8     w=12   l=2    ad=3.48  as=3.48  pd=24.58 ps=24.58 ; 6 uA a side, leaves 2.4 uA in the pair at full trim
XSp3b   tail_p   bias     vssa     vssa   sky130_fd_pr__nfet_01v8     w=12   l=2    ad=3.48  as=3.48  pd=24.58 ps=24.58 ; 6 uA
XRSp    src_p    tail_p   vssa   sky130_fd_pr__res_high_po w=1 l=44.1 ; 14.7 k, offset R It/2 sets the trim step
XTp0    trimp    trimp    vdda     vdda   sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=7 ; trim current diode, up to 12.7 uA
XTp1    src_p    trimp    vdda     vdda   sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=4 ; four sevenths of the trim current into the sense side, 6.5% span at ss_cold
XSp4    sa_p     sa_p     vdda     vdda   sky130_fd_pr__pfet_01v8     w=28   l=2    ad=8.12  as=8.12  pd=56.58 ps=56.58 ; load diode, wide for a low VSG, 2.4 to 6 uA
XSp5    sb_p     sb_p     vdda     vdda   sky130_fd_pr__pfet_01v8     w=28   l=2    ad=8.12  as=8.12  pd=56.58 ps=56.58 ; load diode
XSp6    ma_p     sa_p     vdda     vdda   sky130_fd_pr__pfet_01v8     w=14   l=2    ad=4.06  as=4.06  pd=28.58 ps=28.58 ; 2:1 mirror, output branch at half the pair current
XSp7    ma_p     ncas     mc_p     vssa   sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; mirror cascode
XSp8    mc_p     ma_p     vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; mirror input, 3 uA
XSpc    gate_p   ncas     so_p     vssa   sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; output cascode, gain above 300
XSps    so_p     ma_p     vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; output sink
XSp9    gate_p   sb_p     vdda     vdda   sky130_fd_pr__pfet_01v8     w=14   l=2    ad=4.06  as=4.06  pd=28.58 ps=28.58 ; output source, 2:1 from the load, long for gain
XSp10   gate_p   pd       vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; gate near its wake value in pd
XCSp    gate_p   vssa     sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1 ; 0.8 pF, servo crossover below the replica bandwidth, sized with the 2:1 mirror for a 0.6 us wake

XSc1    sa_c     sense_c  tail_c   vssa   sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  ; lvt for tail headroom at 0.9 V, 3 uA
XSc2    sb_c     cm_in    tail_c   vssa   sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  ; matched pair
XSc3    tail_c   bias     vssa     vssa   sky130_fd_pr__nfet_01v8     w=12   l=2    ad=3.48  as=3.48  pd=24.58 ps=24.58 ; 6 uA tail, 1.2 x input diode
XSc4    sa_c     sa_c     vdda     vdda   sky130_fd_pr__pfet_01v8     w=7    l=2    ad=2.03  as=2.03  pd=14.58 ps=14.58 ; load diode, gm/ID 11, 3 uA
XSc5    sb_c     sb_c     vdda     vdda   sky130_fd_pr__pfet_01v8     w=7    l=2    ad=2.03  as=2.03  pd=14.58 ps=14.58 ; load diode
XSc6    ma_c     sa_c     vdda     vdda   sky130_fd_pr__pfet_01v8     w=7    l=2    ad=2.03  as=2.03  pd=14.58 ps=14.58 ; 1:1 mirror
XSc7    ma_c     ncas     mc_c     vssa   sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; mirror cascode
XSc8    mc_c     ma_c     vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; mirror input, 3 uA
XScc    gate_c   ncas     so_c     vssa   sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; output cascode, gain above 300
XScs    so_c     ma_c     vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; output sink
XSc9    gate_c   sb_c     vdda     vdda   sky130_fd_pr__pfet_01v8     w=7    l=2    ad=2.03  as=2.03  pd=14.58 ps=14.58 ; output source, long for gain
XSc10   gate_c   pdb      vdda     vdda   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; follower off in pd
XCSc    gate_c   vssa     sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 m=2 ; 3.2 pF, vcm needs no fast wake

XSn1    sa_n     refn_in  tail_n   vdda   sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58 ; lvt and wide for tail and trim headroom at 0.6 V, 3 to 6.6 uA
XSn2    sb_n     sense_n  src_n    vdda   sky130_fd_pr__pfet_01v8_lvt w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58 ; matched pair
XSn3    tail_n   pbias    vdda     vdda   sky130_fd_pr__pfet_01v8     w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58 ; 3 uA a side, 0.6 x PMOS diode
XSn3b   src_n    pbias    vdda     vdda   sky130_fd_pr__pfet_01v8     w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58 ; 3 uA
XRSn    tail_n   src_n    vssa   sky130_fd_pr__res_high_po w=1 l=44.1 ; 14.7 k, offset R It/2 sets the trim step
XTn0    trimn    trimn    vdda     vdda   sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=7 ; trim current diode, up to 12.7 uA
XTn1    src_n    trimn    vdda     vdda   sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=4 ; four sevenths of the trim current into the sense side, 6.5% span at ss_cold
XSn4    sa_n     ncas     la_n     vssa   sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; load cascode, twice the output cascode
XSn5    la_n     sa_n     vssa     vssa   sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  ; load diode, 3 to 6.6 uA
XSn6    sb_n     sb_n     vssa     vssa   sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  ; load diode
XSnc    gate_n   ncas     so_n     vssa   sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; output cascode, gain above 300
XSns    so_n     sa_n     vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; output sink, 2:1 from the load, holds the servo crossover
XSn7    mb_n     sb_n     vssa     vssa   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 2:1 mirror, output branch at half the pair current
XSn8    mb_n     mb_n     vdda     vdda   sky130_fd_pr__pfet_01v8     w=7    l=2    ad=2.03  as=2.03  pd=14.58 ps=14.58 ; mirror diode
XSn9    gate_n   mb_n     vdda     vdda   sky130_fd_pr__pfet_01v8     w=7    l=2    ad=2.03  as=2.03  pd=14.58 ps=14.58 ; output source
XSn10   gate_n   pdb      vdda     vdda   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; gate near its wake value in pd
XCSn    gate_n   vssa     sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1 ; 0.8 pF, as XCSp

cw_gate_p gate_p vssa 20f ; wire
cw_gate_n gate_n vssa 20f ; wire
cw_gate_c gate_c vssa 20f ; wire

.ends refbuf
