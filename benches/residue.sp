yamrefpipe residue: stage-1 residue straightness and settling
* ============================================================================
* residue.sp   stage 1 with its references and stage-2 load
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
* References: stage 1 trimmed, stage 2, and the back-end domain as the weight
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
xref3 refp_in refn_in cm_in trimp3 trimn3 bref3 pd refp3 refn3 vcm3
+ tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6 tap3_7 vdda 0 refbuf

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
* Input, 14 levels an outer segment, 11 the middle one, a level a clock
* ----------------------------------------------------------------------------

* The sub-ADC's taps sit at +-0.15 V, but in this bench its decisions turn
* between +-0.16 and +-0.17 V (ss_hot_low against tt, ss_cold, ff_hot and
* ff_hot_low). The middle segment ends at +-0.14 V and the outer ones start
* at +-0.18 V, so every level lies at least 10 mV from both.
vinp inpd 0 pwl(
+ 0 {0.9+(-0.60000)/2}  560n {0.9+(-0.60000)/2}  561n {0.9+(-0.56769)/2}  760n {0.9+(-0.56769)/2}
+ 761n {0.9+(-0.53538)/2}  960n {0.9+(-0.53538)/2}  961n {0.9+(-0.50308)/2}  1160n {0.9+(-0.50308)/2}
+ 1161n {0.9+(-0.47077)/2}  1360n {0.9+(-0.47077)/2}  1361n {0.9+(-0.43846)/2}  1560n {0.9+(-0.43846)/2}
+ 1561n {0.9+(-0.40615)/2}  1760n {0.9+(-0.40615)/2}  1761n {0.9+(-0.37385)/2}  1960n {0.9+(-0.37385)/2}
+ 1961n {0.9+(-0.34154)/2}  2160n {0.9+(-0.34154)/2}  2161n {0.9+(-0.30923)/2}  2360n {0.9+(-0.30923)/2}
+ 2361n {0.9+(-0.27692)/2}  2560n {0.9+(-0.27692)/2}  2561n {0.9+(-0.24462)/2}  2760n {0.9+(-0.24462)/2}
+ 2761n {0.9+(-0.21231)/2}  2960n {0.9+(-0.21231)/2}  2961n {0.9+(-0.18000)/2}  3160n {0.9+(-0.18000)/2}
+ 3161n {0.9+(-0.14000)/2}  3360n {0.9+(-0.14000)/2}  3361n {0.9+(-0.11200)/2}  3560n {0.9+(-0.11200)/2}
+ 3561n {0.9+(-0.08400)/2}  3760n {0.9+(-0.08400)/2}  3761n {0.9+(-0.05600)/2}  3960n {0.9+(-0.05600)/2}
+ 3961n {0.9+(-0.02800)/2}  4160n {0.9+(-0.02800)/2}  4161n {0.9+(+0.00000)/2}  4360n {0.9+(+0.00000)/2}
+ 4361n {0.9+(+0.02800)/2}  4560n {0.9+(+0.02800)/2}  4561n {0.9+(+0.05600)/2}  4760n {0.9+(+0.05600)/2}
+ 4761n {0.9+(+0.08400)/2}  4960n {0.9+(+0.08400)/2}  4961n {0.9+(+0.11200)/2}  5160n {0.9+(+0.11200)/2}
+ 5161n {0.9+(+0.14000)/2}  5360n {0.9+(+0.14000)/2}  5361n {0.9+(+0.18000)/2}  5560n {0.9+(+0.18000)/2}
+ 5561n {0.9+(+0.21231)/2}  5760n {0.9+(+0.21231)/2}  5761n {0.9+(+0.24462)/2}  5960n {0.9+(+0.24462)/2}
+ 5961n {0.9+(+0.27692)/2}  6160n {0.9+(+0.27692)/2}  6161n {0.9+(+0.30923)/2}  6360n {0.9+(+0.30923)/2}
+ 6361n {0.9+(+0.34154)/2}  6560n {0.9+(+0.34154)/2}  6561n {0.9+(+0.37385)/2}  6760n {0.9+(+0.37385)/2}
+ 6761n {0.9+(+0.40615)/2}  6960n {0.9+(+0.40615)/2}  6961n {0.9+(+0.43846)/2}  7160n {0.9+(+0.43846)/2}
+ 7161n {0.9+(+0.47077)/2}  7360n {0.9+(+0.47077)/2}  7361n {0.9+(+0.50308)/2}  7560n {0.9+(+0.50308)/2}
+ 7561n {0.9+(+0.53538)/2}  7760n {0.9+(+0.53538)/2}  7761n {0.9+(+0.56769)/2}  7960n {0.9+(+0.56769)/2}
+ 7961n {0.9+(+0.60000)/2}
+ )
vinn innd 0 pwl(
+ 0 {0.9-(-0.60000)/2}  560n {0.9-(-0.60000)/2}  561n {0.9-(-0.56769)/2}  760n {0.9-(-0.56769)/2}
+ 761n {0.9-(-0.53538)/2}  960n {0.9-(-0.53538)/2}  961n {0.9-(-0.50308)/2}  1160n {0.9-(-0.50308)/2}
+ 1161n {0.9-(-0.47077)/2}  1360n {0.9-(-0.47077)/2}  1361n {0.9-(-0.43846)/2}  1560n {0.9-(-0.43846)/2}
+ 1561n {0.9-(-0.40615)/2}  1760n {0.9-(-0.40615)/2}  1761n {0.9-(-0.37385)/2}  1960n {0.9-(-0.37385)/2}
+ 1961n {0.9-(-0.34154)/2}  2160n {0.9-(-0.34154)/2}  2161n {0.9-(-0.30923)/2}  2360n {0.9-(-0.30923)/2}
+ 2361n {0.9-(-0.27692)/2}  2560n {0.9-(-0.27692)/2}  2561n {0.9-(-0.24462)/2}  2760n {0.9-(-0.24462)/2}
+ 2761n {0.9-(-0.21231)/2}  2960n {0.9-(-0.21231)/2}  2961n {0.9-(-0.18000)/2}  3160n {0.9-(-0.18000)/2}
+ 3161n {0.9-(-0.14000)/2}  3360n {0.9-(-0.14000)/2}  3361n {0.9-(-0.11200)/2}  3560n {0.9-(-0.11200)/2}
+ 3561n {0.9-(-0.08400)/2}  3760n {0.9-(-0.08400)/2}  3761n {0.9-(-0.05600)/2}  3960n {0.9-(-0.05600)/2}
+ 3961n {0.9-(-0.02800)/2}  4160n {0.9-(-0.02800)/2}  4161n {0.9-(+0.00000)/2}  4360n {0.9-(+0.00000)/2}
+ 4361n {0.9-(+0.02800)/2}  4560n {0.9-(+0.02800)/2}  4561n {0.9-(+0.05600)/2}  4760n {0.9-(+0.05600)/2}
+ 4761n {0.9-(+0.08400)/2}  4960n {0.9-(+0.08400)/2}  4961n {0.9-(+0.11200)/2}  5160n {0.9-(+0.11200)/2}
+ 5161n {0.9-(+0.14000)/2}  5360n {0.9-(+0.14000)/2}  5361n {0.9-(+0.18000)/2}  5560n {0.9-(+0.18000)/2}
+ 5561n {0.9-(+0.21231)/2}  5760n {0.9-(+0.21231)/2}  5761n {0.9-(+0.24462)/2}  5960n {0.9-(+0.24462)/2}
+ 5961n {0.9-(+0.27692)/2}  6160n {0.9-(+0.27692)/2}  6161n {0.9-(+0.30923)/2}  6360n {0.9-(+0.30923)/2}
+ 6361n {0.9-(+0.34154)/2}  6560n {0.9-(+0.34154)/2}  6561n {0.9-(+0.37385)/2}  6760n {0.9-(+0.37385)/2}
+ 6761n {0.9-(+0.40615)/2}  6960n {0.9-(+0.40615)/2}  6961n {0.9-(+0.43846)/2}  7160n {0.9-(+0.43846)/2}
+ 7161n {0.9-(+0.47077)/2}  7360n {0.9-(+0.47077)/2}  7361n {0.9-(+0.50308)/2}  7560n {0.9-(+0.50308)/2}
+ 7561n {0.9-(+0.53538)/2}  7760n {0.9-(+0.53538)/2}  7761n {0.9-(+0.56769)/2}  7960n {0.9-(+0.56769)/2}
+ 7961n {0.9-(+0.60000)/2}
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

* The summing nodes hold charge to 0.1 mV, so Newton's tolerance must be a
* tenth of the default; at 1e-3 the residue scatters by 1.4 mV from point to
* point. KLU and a 1 ns step limit keep the run short.
.options klu reltol=1e-4
.tran 0.1n 8.23u 0 1n
.save v(clk) v(phi2e) v(inp) v(inn) v(o1p) v(o1n) v(dp) v(dn) v(refp3) v(refn3) v(vdda)

.control
set wr_singlescale
set wr_vecnames
run
rusage all
let vrefbev = v(refp3) - v(refn3)
meas tran vrefbe  avg vrefbev from=0.5u to=8.2u
meas tran vddmean avg v(vdda) from=0.5u to=8.2u
echo "vdd $&vddmean"   > residue.txt
echo "vref_be $&vrefbe" >> residue.txt
echo "inputs 39"       >> residue.txt
echo "first 3"         >> residue.txt
let residue = v(o1p) - v(o1n)
let vind = v(inp) - v(inn)
linearize v(clk) v(phi2e) vind residue v(dp) v(dn)
wrdata sweep.txt v(clk) v(phi2e) vind residue v(dp) v(dn)
.endc

.end
