* ============================================================================
* adc_core.sp   yamrefpipe converter core, all analog blocks
* ============================================================================

.subckt adc_core inp inn refp_in refn_in cm_in ibias clk pd cal1 cal2 force1_1 force1_0 force2_1
+ force2_0 dither2 dither1 dither0 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 trim1_7
+ trim1_8 trim1_9 trim1_10 trim1_11 trim1_12 trim1_13 trim1_14 trim1_15 trim1_16 trim1_17 trim1_18
+ trim1_19 trim1_20 trim1_21 trim1_22 trim1_23 trim1_24 trim1_25 trim1_26 trim1_27 trim1_28 trim1_29
+ trim1_30 trim1_31 trim1_32 trim1_33 trim1_34 trim1_35 trim1_36 trim1_37 trim1_38 trim1_39 trim1_40
+ trim1_41 trim1_42 trim1_43 trim1_44 trim1_45 trim1_46 trim1_47 trim1_48 trim1_49 trim1_50 trim1_51
+ trim1_52 trim1_53 trim1_54 trim1_55 trim1_56 trim1_57 trim1_58 trim1_59 trim1_60 trim1_61 trim1_62
+ trim1_63 trim1_64 trim1_65 trim1_66 trim1_67 trim1_68 trim1_69 trim1_70 trim1_71 trim1_72 trim1_73
+ trim1_74 trim1_75 trim1_76 trim1_77 trim1_78 trim1_79 trim1_80 trim1_81 trim1_82 trim1_83 trim1_84
+ trim1_85 trim1_86 trim1_87 trim1_88 trim1_89 trim1_90 trim1_91 trim1_92 trim1_93 trim1_94 trim1_95
+ trim1_96 trim1_97 trim1_98 trim1_99 trim1_100 trim1_101 trim1_102 trim1_103 trim1_104 trim1_105
+ trim1_106 trim1_107 trim1_108 trim1_109 trim1_110 trim1_111 trim1_112 trim1_113 trim1_114
+ trim1_115 trim1_116 trim1_117 trim1_118 trim1_119 trim1_120 trim1_121 trim1_122 trim1_123
+ trim1_124 trim1_125 trim1_126 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim2_7
+ trim2_8 trim2_9 trim2_10 trim2_11 trim2_12 trim2_13 trim2_14 trim2_15 trim2_16 trim2_17 trim2_18
+ trim2_19 trim2_20 trim2_21 trim2_22 trim2_23 trim2_24 trim2_25 trim2_26 trim2_27 trim2_28 trim2_29
+ trim2_30 trim2_31 trim2_32 trim2_33 trim2_34 trim2_35 trim2_36 trim2_37 trim2_38 trim2_39 trim2_40
+ trim2_41 trim2_42 trim2_43 trim2_44 trim2_45 trim2_46 trim2_47 trim2_48 trim2_49 trim2_50 trim2_51
+ trim2_52 trim2_53 trim2_54 trim2_55 trim2_56 trim2_57 trim2_58 trim2_59 trim2_60 trim2_61 trim2_62
+ trim2_63 trim2_64 trim2_65 trim2_66 trim2_67 trim2_68 trim2_69 trim2_70 trim2_71 trim2_72 trim2_73
+ trim2_74 trim2_75 trim2_76 trim2_77 trim2_78 trim2_79 trim2_80 trim2_81 trim2_82 trim2_83 trim2_84
+ trim2_85 trim2_86 trim2_87 trim2_88 trim2_89 trim2_90 trim2_91 trim2_92 trim2_93 trim2_94 trim2_95
+ trim2_96 trim2_97 trim2_98 trim2_99 trim2_100 trim2_101 trim2_102 trim2_103 trim2_104 trim2_105
+ trim2_106 trim2_107 trim2_108 trim2_109 trim2_110 trim2_111 trim2_112 trim2_113 trim2_114
+ trim2_115 trim2_116 trim2_117 trim2_118 trim2_119 trim2_120 trim2_121 trim2_122 trim2_123
+ trim2_124 trim2_125 trim2_126 raw18 raw17 raw16 raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7
+ raw6 raw5 raw4 raw3 raw2 raw1 raw0 vdda vssa

* ----------------------------------------------------------------------------
* Bias and clocks
* ----------------------------------------------------------------------------

xbias ibias pd bota1 bota2 bota3 bota4 bota5 bota6 bota7 bota8 bref1 bref2 bref3 btrim1 btrim2
+ vdda vssa bias
xclock clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb st1 st2 vdda vssa clkgen

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

* stage 1 domain, trimmed
xref1 refp_in refn_in cm_in trimp1 trimn1 bref1 pd refp1 refn1 vcm1
+ tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap1_6 tap1_7 vdda vssa refbuf
xtrim1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 trim1_7 trim1_8 trim1_9 trim1_10
+ trim1_11 trim1_12 trim1_13 trim1_14 trim1_15 trim1_16 trim1_17 trim1_18 trim1_19 trim1_20 trim1_21
+ trim1_22 trim1_23 trim1_24 trim1_25 trim1_26 trim1_27 trim1_28 trim1_29 trim1_30 trim1_31 trim1_32
+ trim1_33 trim1_34 trim1_35 trim1_36 trim1_37 trim1_38 trim1_39 trim1_40 trim1_41 trim1_42 trim1_43
+ trim1_44 trim1_45 trim1_46 trim1_47 trim1_48 trim1_49 trim1_50 trim1_51 trim1_52 trim1_53 trim1_54
+ trim1_55 trim1_56 trim1_57 trim1_58 trim1_59 trim1_60 trim1_61 trim1_62 trim1_63 trim1_64 trim1_65
+ trim1_66 trim1_67 trim1_68 trim1_69 trim1_70 trim1_71 trim1_72 trim1_73 trim1_74 trim1_75 trim1_76
+ trim1_77 trim1_78 trim1_79 trim1_80 trim1_81 trim1_82 trim1_83 trim1_84 trim1_85 trim1_86 trim1_87
+ trim1_88 trim1_89 trim1_90 trim1_91 trim1_92 trim1_93 trim1_94 trim1_95 trim1_96 trim1_97 trim1_98
+ trim1_99 trim1_100 trim1_101 trim1_102 trim1_103 trim1_104 trim1_105 trim1_106 trim1_107 trim1_108
+ trim1_109 trim1_110 trim1_111 trim1_112 trim1_113 trim1_114 trim1_115 trim1_116 trim1_117
+ trim1_118 trim1_119 trim1_120 trim1_121 trim1_122 trim1_123 trim1_124 trim1_125 trim1_126 btrim1
+ pd trimp1 trimn1 vdda vssa trimdac

* stage 2 domain, trimmed
xref2 refp_in refn_in cm_in trimp2 trimn2 bref2 pd refp2 refn2 vcm2
+ tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6 tap2_7 vdda vssa refbuf
xtrim2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim2_7 trim2_8 trim2_9 trim2_10
+ trim2_11 trim2_12 trim2_13 trim2_14 trim2_15 trim2_16 trim2_17 trim2_18 trim2_19 trim2_20 trim2_21
+ trim2_22 trim2_23 trim2_24 trim2_25 trim2_26 trim2_27 trim2_28 trim2_29 trim2_30 trim2_31 trim2_32
+ trim2_33 trim2_34 trim2_35 trim2_36 trim2_37 trim2_38 trim2_39 trim2_40 trim2_41 trim2_42 trim2_43
+ trim2_44 trim2_45 trim2_46 trim2_47 trim2_48 trim2_49 trim2_50 trim2_51 trim2_52 trim2_53 trim2_54
+ trim2_55 trim2_56 trim2_57 trim2_58 trim2_59 trim2_60 trim2_61 trim2_62 trim2_63 trim2_64 trim2_65
+ trim2_66 trim2_67 trim2_68 trim2_69 trim2_70 trim2_71 trim2_72 trim2_73 trim2_74 trim2_75 trim2_76
+ trim2_77 trim2_78 trim2_79 trim2_80 trim2_81 trim2_82 trim2_83 trim2_84 trim2_85 trim2_86 trim2_87
+ trim2_88 trim2_89 trim2_90 trim2_91 trim2_92 trim2_93 trim2_94 trim2_95 trim2_96 trim2_97 trim2_98
+ trim2_99 trim2_100 trim2_101 trim2_102 trim2_103 trim2_104 trim2_105 trim2_106 trim2_107 trim2_108
+ trim2_109 trim2_110 trim2_111 trim2_112 trim2_113 trim2_114 trim2_115 trim2_116 trim2_117
+ trim2_118 trim2_119 trim2_120 trim2_121 trim2_122 trim2_123 trim2_124 trim2_125 trim2_126 btrim2
+ pd trimp2 trimn2 vdda vssa trimdac

* back-end domain, no trim DAC on trimp3 and trimn3
xref3 refp_in refn_in cm_in trimp3 trimn3 bref3 pd refp3 refn3 vcm3
+ tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6 tap3_7 vdda vssa refbuf

* ----------------------------------------------------------------------------
* Stage 1 (samples in phi1)
* ----------------------------------------------------------------------------

xmdac1 inp inn o1p o1n o1p o1n refp1 refn1 vcm1 d1p d1z d1n cal1 dither0 dither1 dither2
+ phi1 phi1b phi1e phi1eb phi2 phi2b bota1 pd vdda vssa mdac1
xsub1 inp inn tap1_5 tap1_3 st1 force1_1 force1_0 d1p d1z d1n raw18 raw17 vdda vssa subadc

* ----------------------------------------------------------------------------
* Stage 2 (samples in phi2)
* ----------------------------------------------------------------------------

xmdac2 o1p o1n o2p o2n o2p o2n refp2 refn2 vcm2 d2p d2z d2n cal2 dither0 dither1 dither2
+ phi2 phi2b phi2e phi2eb phi1 phi1b bota2 pd vdda vssa mdac2
xsub2 o1p o1n tap2_5 tap2_3 st2 force2_1 force2_0 d2p d2z d2n raw16 raw15 vdda vssa subadc

* ----------------------------------------------------------------------------
* Back end, stages 3 to 8 and flash
* ----------------------------------------------------------------------------

xmdac3 o2p o2n o3p o3n o3p o3n refp3 refn3 vcm3 d3p d3z d3n
+ phi1 phi1b phi1e phi1eb phi2 phi2b bota3 pd vdda vssa mdacbe
xsub3 o2p o2n tap3_5 tap3_3 st1 vssa vssa d3p d3z d3n raw14 raw13 vdda vssa subadc
xmdac4 o3p o3n o4p o4n o4p o4n refp3 refn3 vcm3 d4p d4z d4n
+ phi2 phi2b phi2e phi2eb phi1 phi1b bota4 pd vdda vssa mdacbe
xsub4 o3p o3n tap3_5 tap3_3 st2 vssa vssa d4p d4z d4n raw12 raw11 vdda vssa subadc
xmdac5 o4p o4n o5p o5n o5p o5n refp3 refn3 vcm3 d5p d5z d5n
+ phi1 phi1b phi1e phi1eb phi2 phi2b bota5 pd vdda vssa mdacbe
xsub5 o4p o4n tap3_5 tap3_3 st1 vssa vssa d5p d5z d5n raw10 raw9 vdda vssa subadc
xmdac6 o5p o5n o6p o6n o6p o6n refp3 refn3 vcm3 d6p d6z d6n
+ phi2 phi2b phi2e phi2eb phi1 phi1b bota6 pd vdda vssa mdacbe
xsub6 o5p o5n tap3_5 tap3_3 st2 vssa vssa d6p d6z d6n raw8 raw7 vdda vssa subadc
xmdac7 o6p o6n o7p o7n o7p o7n refp3 refn3 vcm3 d7p d7z d7n
+ phi1 phi1b phi1e phi1eb phi2 phi2b bota7 pd vdda vssa mdacbe
xsub7 o6p o6n tap3_5 tap3_3 st1 vssa vssa d7p d7z d7n raw6 raw5 vdda vssa subadc
xmdac8 o7p o7n o8p o8n o8p o8n refp3 refn3 vcm3 d8p d8z d8n
+ phi2 phi2b phi2e phi2eb phi1 phi1b bota8 pd vdda vssa mdacbe
xsub8 o7p o7n tap3_5 tap3_3 st2 vssa vssa d8p d8z d8n raw4 raw3 vdda vssa subadc

xflash o8p o8n tap3_2 tap3_4 tap3_6 st1 raw2 raw1 raw0 vdda vssa flash2

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* phase and strobe lines run the length of the pipeline, about 1.2 mm
cw_phi1  phi1  vssa 150f
cw_phi1b phi1b vssa 150f
cw_phi1e phi1e vssa 150f
cw_phi1eb phi1eb vssa 150f
cw_phi2  phi2  vssa 150f
cw_phi2b phi2b vssa 150f
cw_phi2e phi2e vssa 150f
cw_phi2eb phi2eb vssa 150f
cw_st1   st1   vssa 150f
cw_st2   st2   vssa 150f

* residue lines between neighbouring stages, about 100 um
cw_o1p o1p vssa 10f
cw_o1n o1n vssa 10f
cw_o2p o2p vssa 10f
cw_o2n o2n vssa 10f

* reference lines to the DAC switches
cw_refp1 refp1 vssa 50f
cw_refn1 refn1 vssa 50f
cw_refp2 refp2 vssa 50f
cw_refn2 refn2 vssa 50f
cw_refp3 refp3 vssa 200f
cw_refn3 refn3 vssa 200f

.ends adc_core
