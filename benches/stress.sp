yamrefpipe stress: device voltages of the stage-1 bootstrapped switches
* ============================================================================
* stress.sp   bootstrapped switches over a full-scale input
* ============================================================================

.include trimdrive.sp
.include ibias_source.sp

.param period=200n code1=64

* ----------------------------------------------------------------------------
* Supplies, bias and clock
* ----------------------------------------------------------------------------

vvdda vdda 0 {vdd}
vsys  vsys 0 {vdd}
xsource ibias pd pdb vdda vsys 0 ibias_source
vpd   pdd  0 0
rpd   pdd  pd 1k
vpdb  pdbd 0 {vdd}
rpdb  pdbd pdb 1k
vclk  clkd 0 pulse(0 {vdd} 10n 0.5n 0.5n 99.5n {period})
rclk  clkd clk 50

xbias ibias pd bota1 bota2 bota3 bota4 bota5 bota6 bota7 bota8 bref1 bref2 bref3 btrim1 btrim2
+ vdda 0 bias
xclock clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb st1 st2 vdda 0 clkgen

* unused bias outputs into diodes as in the converter
xmload3 bota3 bota3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload4 bota4 bota4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload5 bota5 bota5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload6 bota6 bota6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload7 bota7 bota7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload8 bota8 bota8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload9 btrim2 btrim2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* References: stage 1 trimmed and stage 2
* ----------------------------------------------------------------------------

vrefp refpd 0 1.2
rrefp refpd refp_in 100
vrefn refnd 0 0.6
rrefn refnd refn_in 100
vcm   cmd   0 0.9
rcm   cmd   cm_in 100

xref1 refp_in refn_in cm_in trimp1 trimn1 bref1 pd refp1 refn1 vcm1
+ tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap1_6 tap1_7 vdda 0 refbuf
xtrimdac t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15 t1_16
+ t1_17 t1_18 t1_19 t1_20 t1_21 t1_22 t1_23 t1_24 t1_25 t1_26 t1_27 t1_28 t1_29 t1_30 t1_31 t1_32
+ t1_33 t1_34 t1_35 t1_36 t1_37 t1_38 t1_39 t1_40 t1_41 t1_42 t1_43 t1_44 t1_45 t1_46 t1_47 t1_48
+ t1_49 t1_50 t1_51 t1_52 t1_53 t1_54 t1_55 t1_56 t1_57 t1_58 t1_59 t1_60 t1_61 t1_62 t1_63 t1_64
+ t1_65 t1_66 t1_67 t1_68 t1_69 t1_70 t1_71 t1_72 t1_73 t1_74 t1_75 t1_76 t1_77 t1_78 t1_79 t1_80
+ t1_81 t1_82 t1_83 t1_84 t1_85 t1_86 t1_87 t1_88 t1_89 t1_90 t1_91 t1_92 t1_93 t1_94 t1_95 t1_96
+ t1_97 t1_98 t1_99 t1_100 t1_101 t1_102 t1_103 t1_104 t1_105 t1_106 t1_107 t1_108 t1_109 t1_110
+ t1_111 t1_112 t1_113 t1_114 t1_115 t1_116 t1_117 t1_118 t1_119 t1_120 t1_121 t1_122 t1_123 t1_124
+ t1_125 t1_126 btrim1 pd trimp1 trimn1 vdda 0 trimdac
xtrimdrive t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15
+ t1_16 t1_17 t1_18 t1_19 t1_20 t1_21 t1_22 t1_23 t1_24 t1_25 t1_26 t1_27 t1_28 t1_29 t1_30 t1_31
+ t1_32 t1_33 t1_34 t1_35 t1_36 t1_37 t1_38 t1_39 t1_40 t1_41 t1_42 t1_43 t1_44 t1_45 t1_46 t1_47
+ t1_48 t1_49 t1_50 t1_51 t1_52 t1_53 t1_54 t1_55 t1_56 t1_57 t1_58 t1_59 t1_60 t1_61 t1_62 t1_63
+ t1_64 t1_65 t1_66 t1_67 t1_68 t1_69 t1_70 t1_71 t1_72 t1_73 t1_74 t1_75 t1_76 t1_77 t1_78 t1_79
+ t1_80 t1_81 t1_82 t1_83 t1_84 t1_85 t1_86 t1_87 t1_88 t1_89 t1_90 t1_91 t1_92 t1_93 t1_94 t1_95
+ t1_96 t1_97 t1_98 t1_99 t1_100 t1_101 t1_102 t1_103 t1_104 t1_105 t1_106 t1_107 t1_108 t1_109
+ t1_110 t1_111 t1_112 t1_113 t1_114 t1_115 t1_116 t1_117 t1_118 t1_119 t1_120 t1_121 t1_122 t1_123
+ t1_124 t1_125 t1_126 0 trimdrive code={code1} level={vdd}
xref2 refp_in refn_in cm_in trimp2 trimn2 bref2 pd refp2 refn2 vcm2
+ tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6 tap2_7 vdda 0 refbuf

* ----------------------------------------------------------------------------
* Calibration controls, idle
* ----------------------------------------------------------------------------

vlow  low 0 0
rcal  low cal1 1k
rfen  low force_en 1k
rfval low force_val 1k
rdith0 low dither0 1k
rdith1 low dither1 1k
rdith2 low dither2 1k
rcal2 low cal2 1k

* ----------------------------------------------------------------------------
* Input, each leg to both ends of its range
* ----------------------------------------------------------------------------

* Levels of +0.6, -0.6, +0.3 and -0.3 V differential, one or two clocks
* each, change 160 ns into a period, while stage 1 amplifies.
vinp inpd 0 pwl(
+ 0n {0.9+(+0.00)/2}  160n {0.9+(+0.00)/2}  161n {0.9+(+0.60)/2}  360n {0.9+(+0.60)/2}
+ 361n {0.9+(+0.60)/2}  560n {0.9+(+0.60)/2}  561n {0.9+(-0.60)/2}  760n {0.9+(-0.60)/2}
+ 761n {0.9+(-0.60)/2}  960n {0.9+(-0.60)/2}  961n {0.9+(+0.30)/2}  1160n {0.9+(+0.30)/2}
+ 1161n {0.9+(-0.30)/2}  1360n {0.9+(-0.30)/2}  1361n {0.9+(+0.60)/2}  1560n {0.9+(+0.60)/2}
+ 1561n {0.9+(-0.60)/2}  1760n {0.9+(-0.60)/2}  1761n {0.9+(+0.30)/2}  1960n {0.9+(+0.30)/2}
+ )
vinn innd 0 pwl(
+ 0n {0.9-(+0.00)/2}  160n {0.9-(+0.00)/2}  161n {0.9-(+0.60)/2}  360n {0.9-(+0.60)/2}
+ 361n {0.9-(+0.60)/2}  560n {0.9-(+0.60)/2}  561n {0.9-(-0.60)/2}  760n {0.9-(-0.60)/2}
+ 761n {0.9-(-0.60)/2}  960n {0.9-(-0.60)/2}  961n {0.9-(+0.30)/2}  1160n {0.9-(+0.30)/2}
+ 1161n {0.9-(-0.30)/2}  1360n {0.9-(-0.30)/2}  1361n {0.9-(+0.60)/2}  1560n {0.9-(+0.60)/2}
+ 1561n {0.9-(-0.60)/2}  1760n {0.9-(-0.60)/2}  1761n {0.9-(+0.30)/2}  1960n {0.9-(+0.30)/2}
+ )
rinp inpd inp 100
rinn innd inn 100

* ----------------------------------------------------------------------------
* Stage 1 under test
* ----------------------------------------------------------------------------

xmdac1 inp inn o1p o1n o1p o1n refp1 refn1 vcm1 dp dz dn cal1 dither0 dither1 dither2
+ phi1 phi1b phi1e phi1eb phi2 phi2b bota1 pd vdda 0 mdac1
xsub1 inp inn tap1_5 tap1_3 st1 force_en force_val dp dz dn raw18 raw17 vdda 0 subadc
craw18 raw18 0 10f
craw17 raw17 0 10f

* ----------------------------------------------------------------------------
* Stage-2 load
* ----------------------------------------------------------------------------

xmdac2 o1p o1n o2p o2n o2p o2n refp2 refn2 vcm2 d2p d2z d2n cal2 dither0 dither1 dither2
+ phi2 phi2b phi2e phi2eb phi1 phi1b bota2 pd vdda 0 mdac2
xsub2 o1p o1n tap2_5 tap2_3 st2 low low d2p d2z d2n raw16 raw15 vdda 0 subadc
craw16 raw16 0 10f
craw15 raw15 0 10f
* stage-3 sampling network, estimated
cload2p o2p 0 300f
cload2n o2n 0 300f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Gear integration, because trapezoidal ringing at the switch edges reads
* as overshoot of 50 to 150 mV.
.options klu method=gear
.tran 0.1n 1.96u 0 1n

* ports and inner nets of the six switches
.save v(inp) v(inn) v(pd) v(vdda) v(xmdac1.samp) v(xmdac1.c1ap) v(xmdac1.c1bp) v(xmdac1.c2p) v(xmdac1.c1an) v(xmdac1.c1bn) v(xmdac1.c2n)
.save v(xmdac1.xbc1ap.gate) v(xmdac1.xbc1ap.top) v(xmdac1.xbc1ap.bot) v(xmdac1.xbc1ap.ctl) v(xmdac1.xbc1ap.gatec) v(xmdac1.xbc1ap.on) v(xmdac1.xbc1ap.off) v(xmdac1.xbc1ap.boff) v(xmdac1.xbc1ap.ctlc)
.save v(xmdac1.xbc1bp.gate) v(xmdac1.xbc1bp.top) v(xmdac1.xbc1bp.bot) v(xmdac1.xbc1bp.ctl) v(xmdac1.xbc1bp.gatec) v(xmdac1.xbc1bp.on) v(xmdac1.xbc1bp.off) v(xmdac1.xbc1bp.boff) v(xmdac1.xbc1bp.ctlc)
.save v(xmdac1.xbc2p.gate) v(xmdac1.xbc2p.top) v(xmdac1.xbc2p.bot) v(xmdac1.xbc2p.ctl) v(xmdac1.xbc2p.gatec) v(xmdac1.xbc2p.on) v(xmdac1.xbc2p.off) v(xmdac1.xbc2p.boff) v(xmdac1.xbc2p.ctlc)
.save v(xmdac1.xbc1an.gate) v(xmdac1.xbc1an.top) v(xmdac1.xbc1an.bot) v(xmdac1.xbc1an.ctl) v(xmdac1.xbc1an.gatec) v(xmdac1.xbc1an.on) v(xmdac1.xbc1an.off) v(xmdac1.xbc1an.boff) v(xmdac1.xbc1an.ctlc)
.save v(xmdac1.xbc1bn.gate) v(xmdac1.xbc1bn.top) v(xmdac1.xbc1bn.bot) v(xmdac1.xbc1bn.ctl) v(xmdac1.xbc1bn.gatec) v(xmdac1.xbc1bn.on) v(xmdac1.xbc1bn.off) v(xmdac1.xbc1bn.boff) v(xmdac1.xbc1bn.ctlc)
.save v(xmdac1.xbc2n.gate) v(xmdac1.xbc2n.top) v(xmdac1.xbc2n.bot) v(xmdac1.xbc2n.ctl) v(xmdac1.xbc2n.gatec) v(xmdac1.xbc2n.on) v(xmdac1.xbc2n.off) v(xmdac1.xbc2n.boff) v(xmdac1.xbc2n.ctlc)

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata nodes.txt v(inp) v(inn) v(pd) v(vdda) v(xmdac1.samp) v(xmdac1.c1ap) v(xmdac1.c1bp) v(xmdac1.c2p) v(xmdac1.c1an) v(xmdac1.c1bn) v(xmdac1.c2n)
wrdata nodes_xbc1ap.txt v(xmdac1.xbc1ap.gate) v(xmdac1.xbc1ap.top) v(xmdac1.xbc1ap.bot) v(xmdac1.xbc1ap.ctl) v(xmdac1.xbc1ap.gatec) v(xmdac1.xbc1ap.on) v(xmdac1.xbc1ap.off) v(xmdac1.xbc1ap.boff) v(xmdac1.xbc1ap.ctlc)
wrdata nodes_xbc1bp.txt v(xmdac1.xbc1bp.gate) v(xmdac1.xbc1bp.top) v(xmdac1.xbc1bp.bot) v(xmdac1.xbc1bp.ctl) v(xmdac1.xbc1bp.gatec) v(xmdac1.xbc1bp.on) v(xmdac1.xbc1bp.off) v(xmdac1.xbc1bp.boff) v(xmdac1.xbc1bp.ctlc)
wrdata nodes_xbc2p.txt v(xmdac1.xbc2p.gate) v(xmdac1.xbc2p.top) v(xmdac1.xbc2p.bot) v(xmdac1.xbc2p.ctl) v(xmdac1.xbc2p.gatec) v(xmdac1.xbc2p.on) v(xmdac1.xbc2p.off) v(xmdac1.xbc2p.boff) v(xmdac1.xbc2p.ctlc)
wrdata nodes_xbc1an.txt v(xmdac1.xbc1an.gate) v(xmdac1.xbc1an.top) v(xmdac1.xbc1an.bot) v(xmdac1.xbc1an.ctl) v(xmdac1.xbc1an.gatec) v(xmdac1.xbc1an.on) v(xmdac1.xbc1an.off) v(xmdac1.xbc1an.boff) v(xmdac1.xbc1an.ctlc)
wrdata nodes_xbc1bn.txt v(xmdac1.xbc1bn.gate) v(xmdac1.xbc1bn.top) v(xmdac1.xbc1bn.bot) v(xmdac1.xbc1bn.ctl) v(xmdac1.xbc1bn.gatec) v(xmdac1.xbc1bn.on) v(xmdac1.xbc1bn.off) v(xmdac1.xbc1bn.boff) v(xmdac1.xbc1bn.ctlc)
wrdata nodes_xbc2n.txt v(xmdac1.xbc2n.gate) v(xmdac1.xbc2n.top) v(xmdac1.xbc2n.bot) v(xmdac1.xbc2n.ctl) v(xmdac1.xbc2n.gatec) v(xmdac1.xbc2n.on) v(xmdac1.xbc2n.off) v(xmdac1.xbc2n.boff) v(xmdac1.xbc2n.ctlc)
.endc

.end
