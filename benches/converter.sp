* ============================================================================
* converter.sp   testbench fixture around adc_core and its controller
* ============================================================================

* The including deck sets the params trim1 and trim2, the codes on the
* controller's trim1_in and trim2_in, drives pdd, pdbd, loadd (trim_load),
* inpd and innd, and builds ctrl.vvp in its run folder before the run.

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vvdda  vdda   0 {vdd}
vsource vddsrc 0 {vdd}
vsys   vsys   0 {vdd}
xsource ibiasd pd pdb vddsrc vsys 0 ibias_source
vibias ibiasd ibias 0

* ----------------------------------------------------------------------------
* Clock, power-down and reset
* ----------------------------------------------------------------------------

vclk  clkd 0 pulse(0 {vdd} 10n 0.5n 0.5n 99.5n {period})
rclk  clkd clk 50
rpd   pdd  pd 1k
rpdb  pdbd pdb 1k
vlow  low  0 0

* rst_n is low from the start, so the controller sees no falling edge on it
* and each register resets at its own first clock edge. It rises only after
* the first falling edge, which resets the even-stage register.
vrst  rstnd 0 pwl(0 0 150n 0 151n {vdd})

* ----------------------------------------------------------------------------
* References and input
* ----------------------------------------------------------------------------

vrefp refpd 0 1.2
rrefp refpd refp_in 100
vrefn refnd 0 0.6
rrefn refnd refn_in 100
vcm   cmd   0 0.9
rcm   cmd   cm_in 100

rinp inpd inp 50
rinn innd inn 50

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------

xadc inp inn refp_in refn_in cm_in ibias clk pd cal1 cal2 force1_1 force1_0 force2_1 force2_0
+ dither2 dither1 dither0 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 trim1_7 trim1_8
+ trim1_9 trim1_10 trim1_11 trim1_12 trim1_13 trim1_14 trim1_15 trim1_16 trim1_17 trim1_18 trim1_19
+ trim1_20 trim1_21 trim1_22 trim1_23 trim1_24 trim1_25 trim1_26 trim1_27 trim1_28 trim1_29 trim1_30
+ trim1_31 trim1_32 trim1_33 trim1_34 trim1_35 trim1_36 trim1_37 trim1_38 trim1_39 trim1_40 trim1_41
+ trim1_42 trim1_43 trim1_44 trim1_45 trim1_46 trim1_47 trim1_48 trim1_49 trim1_50 trim1_51 trim1_52
+ trim1_53 trim1_54 trim1_55 trim1_56 trim1_57 trim1_58 trim1_59 trim1_60 trim1_61 trim1_62 trim1_63
+ trim1_64 trim1_65 trim1_66 trim1_67 trim1_68 trim1_69 trim1_70 trim1_71 trim1_72 trim1_73 trim1_74
+ trim1_75 trim1_76 trim1_77 trim1_78 trim1_79 trim1_80 trim1_81 trim1_82 trim1_83 trim1_84 trim1_85
+ trim1_86 trim1_87 trim1_88 trim1_89 trim1_90 trim1_91 trim1_92 trim1_93 trim1_94 trim1_95 trim1_96
+ trim1_97 trim1_98 trim1_99 trim1_100 trim1_101 trim1_102 trim1_103 trim1_104 trim1_105 trim1_106
+ trim1_107 trim1_108 trim1_109 trim1_110 trim1_111 trim1_112 trim1_113 trim1_114 trim1_115
+ trim1_116 trim1_117 trim1_118 trim1_119 trim1_120 trim1_121 trim1_122 trim1_123 trim1_124
+ trim1_125 trim1_126 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim2_7 trim2_8
+ trim2_9 trim2_10 trim2_11 trim2_12 trim2_13 trim2_14 trim2_15 trim2_16 trim2_17 trim2_18 trim2_19
+ trim2_20 trim2_21 trim2_22 trim2_23 trim2_24 trim2_25 trim2_26 trim2_27 trim2_28 trim2_29 trim2_30
+ trim2_31 trim2_32 trim2_33 trim2_34 trim2_35 trim2_36 trim2_37 trim2_38 trim2_39 trim2_40 trim2_41
+ trim2_42 trim2_43 trim2_44 trim2_45 trim2_46 trim2_47 trim2_48 trim2_49 trim2_50 trim2_51 trim2_52
+ trim2_53 trim2_54 trim2_55 trim2_56 trim2_57 trim2_58 trim2_59 trim2_60 trim2_61 trim2_62 trim2_63
+ trim2_64 trim2_65 trim2_66 trim2_67 trim2_68 trim2_69 trim2_70 trim2_71 trim2_72 trim2_73 trim2_74
+ trim2_75 trim2_76 trim2_77 trim2_78 trim2_79 trim2_80 trim2_81 trim2_82 trim2_83 trim2_84 trim2_85
+ trim2_86 trim2_87 trim2_88 trim2_89 trim2_90 trim2_91 trim2_92 trim2_93 trim2_94 trim2_95 trim2_96
+ trim2_97 trim2_98 trim2_99 trim2_100 trim2_101 trim2_102 trim2_103 trim2_104 trim2_105 trim2_106
+ trim2_107 trim2_108 trim2_109 trim2_110 trim2_111 trim2_112 trim2_113 trim2_114 trim2_115
+ trim2_116 trim2_117 trim2_118 trim2_119 trim2_120 trim2_121 trim2_122 trim2_123 trim2_124
+ trim2_125 trim2_126 raw18 raw17 raw16 raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5
+ raw4 raw3 raw2 raw1 raw0 vdda 0 adc_core

craw18 raw18 0 10f
craw17 raw17 0 10f
craw16 raw16 0 10f
craw15 raw15 0 10f
craw14 raw14 0 10f
craw13 raw13 0 10f
craw12 raw12 0 10f
craw11 raw11 0 10f
craw10 raw10 0 10f
craw9 raw9 0 10f
craw8 raw8 0 10f
craw7 raw7 0 10f
craw6 raw6 0 10f
craw5 raw5 0 10f
craw4 raw4 0 10f
craw3 raw3 0 10f
craw2 raw2 0 10f
craw1 raw1 0 10f
craw0 raw0 0 10f

* ----------------------------------------------------------------------------
* Controller in the loop
* ----------------------------------------------------------------------------

* Bridges switch at half the supply with 1 ns edges
.model tologic    adc_bridge in_low={vdd/2} in_high={vdd/2}
.model todrive    dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model controller d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]

* Codes for trim1_in and trim2_in, one source a bit
vin1_6 in1_6 0 {(floor(trim1/64) - 2*floor(trim1/128)) * vdd}
vin1_5 in1_5 0 {(floor(trim1/32) - 2*floor(trim1/64)) * vdd}
vin1_4 in1_4 0 {(floor(trim1/16) - 2*floor(trim1/32)) * vdd}
vin1_3 in1_3 0 {(floor(trim1/8) - 2*floor(trim1/16)) * vdd}
vin1_2 in1_2 0 {(floor(trim1/4) - 2*floor(trim1/8)) * vdd}
vin1_1 in1_1 0 {(floor(trim1/2) - 2*floor(trim1/4)) * vdd}
vin1_0 in1_0 0 {(floor(trim1/1) - 2*floor(trim1/2)) * vdd}
vin2_6 in2_6 0 {(floor(trim2/64) - 2*floor(trim2/128)) * vdd}
vin2_5 in2_5 0 {(floor(trim2/32) - 2*floor(trim2/64)) * vdd}
vin2_4 in2_4 0 {(floor(trim2/16) - 2*floor(trim2/32)) * vdd}
vin2_3 in2_3 0 {(floor(trim2/8) - 2*floor(trim2/16)) * vdd}
vin2_2 in2_2 0 {(floor(trim2/4) - 2*floor(trim2/8)) * vdd}
vin2_1 in2_1 0 {(floor(trim2/2) - 2*floor(trim2/4)) * vdd}
vin2_0 in2_0 0 {(floor(trim2/1) - 2*floor(trim2/2)) * vdd}

* Controller and its inputs, in the port order of ctrl_loop.sv
ain [clk rstnd pd low raw18 raw17 raw16 raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5
+ raw4 raw3 raw2 raw1 raw0 loadd in1_6 in1_5 in1_4 in1_3 in1_2 in1_1 in1_0 in2_6 in2_5 in2_4 in2_3
+ in2_2 in2_1 in2_0]
+ [d_clk d_rstn d_pd d_low d_raw18 d_raw17 d_raw16 d_raw15 d_raw14 d_raw13 d_raw12 d_raw11 d_raw10
+ d_raw9 d_raw8 d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0 d_load d_in1_6 d_in1_5
+ d_in1_4 d_in1_3 d_in1_2 d_in1_1 d_in1_0 d_in2_6 d_in2_5 d_in2_4 d_in2_3 d_in2_2 d_in2_1 d_in2_0] tologic
actrl [d_clk d_rstn d_pd d_low d_raw18 d_raw17 d_raw16 d_raw15 d_raw14 d_raw13 d_raw12 d_raw11
+ d_raw10 d_raw9 d_raw8 d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0 d_load d_in1_6
+ d_in1_5 d_in1_4 d_in1_3 d_in1_2 d_in1_1 d_in1_0 d_in2_6 d_in2_5 d_in2_4 d_in2_3 d_in2_2 d_in2_1
+ d_in2_0]
+ [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_busy
+ d_limit d_cal1 d_cal2 d_force1_1 d_force1_0 d_force2_1 d_force2_0 d_dither2 d_dither1 d_dither0
+ d_trim1_126 d_trim1_125 d_trim1_124 d_trim1_123 d_trim1_122 d_trim1_121 d_trim1_120 d_trim1_119
+ d_trim1_118 d_trim1_117 d_trim1_116 d_trim1_115 d_trim1_114 d_trim1_113 d_trim1_112 d_trim1_111
+ d_trim1_110 d_trim1_109 d_trim1_108 d_trim1_107 d_trim1_106 d_trim1_105 d_trim1_104 d_trim1_103
+ d_trim1_102 d_trim1_101 d_trim1_100 d_trim1_99 d_trim1_98 d_trim1_97 d_trim1_96 d_trim1_95
+ d_trim1_94 d_trim1_93 d_trim1_92 d_trim1_91 d_trim1_90 d_trim1_89 d_trim1_88 d_trim1_87 d_trim1_86
+ d_trim1_85 d_trim1_84 d_trim1_83 d_trim1_82 d_trim1_81 d_trim1_80 d_trim1_79 d_trim1_78 d_trim1_77
+ d_trim1_76 d_trim1_75 d_trim1_74 d_trim1_73 d_trim1_72 d_trim1_71 d_trim1_70 d_trim1_69 d_trim1_68
+ d_trim1_67 d_trim1_66 d_trim1_65 d_trim1_64 d_trim1n_63 d_trim1n_62 d_trim1n_61 d_trim1n_60
+ d_trim1n_59 d_trim1n_58 d_trim1n_57 d_trim1n_56 d_trim1n_55 d_trim1n_54 d_trim1n_53 d_trim1n_52
+ d_trim1n_51 d_trim1n_50 d_trim1n_49 d_trim1n_48 d_trim1n_47 d_trim1n_46 d_trim1n_45 d_trim1n_44
+ d_trim1n_43 d_trim1n_42 d_trim1n_41 d_trim1n_40 d_trim1n_39 d_trim1n_38 d_trim1n_37 d_trim1n_36
+ d_trim1n_35 d_trim1n_34 d_trim1n_33 d_trim1n_32 d_trim1n_31 d_trim1n_30 d_trim1n_29 d_trim1n_28
+ d_trim1n_27 d_trim1n_26 d_trim1n_25 d_trim1n_24 d_trim1n_23 d_trim1n_22 d_trim1n_21 d_trim1n_20
+ d_trim1n_19 d_trim1n_18 d_trim1n_17 d_trim1n_16 d_trim1n_15 d_trim1n_14 d_trim1n_13 d_trim1n_12
+ d_trim1n_11 d_trim1n_10 d_trim1n_9 d_trim1n_8 d_trim1n_7 d_trim1n_6 d_trim1n_5 d_trim1n_4
+ d_trim1n_3 d_trim1n_2 d_trim1n_1 d_trim1n_0 d_trim2_126 d_trim2_125 d_trim2_124 d_trim2_123
+ d_trim2_122 d_trim2_121 d_trim2_120 d_trim2_119 d_trim2_118 d_trim2_117 d_trim2_116 d_trim2_115
+ d_trim2_114 d_trim2_113 d_trim2_112 d_trim2_111 d_trim2_110 d_trim2_109 d_trim2_108 d_trim2_107
+ d_trim2_106 d_trim2_105 d_trim2_104 d_trim2_103 d_trim2_102 d_trim2_101 d_trim2_100 d_trim2_99
+ d_trim2_98 d_trim2_97 d_trim2_96 d_trim2_95 d_trim2_94 d_trim2_93 d_trim2_92 d_trim2_91 d_trim2_90
+ d_trim2_89 d_trim2_88 d_trim2_87 d_trim2_86 d_trim2_85 d_trim2_84 d_trim2_83 d_trim2_82 d_trim2_81
+ d_trim2_80 d_trim2_79 d_trim2_78 d_trim2_77 d_trim2_76 d_trim2_75 d_trim2_74 d_trim2_73 d_trim2_72
+ d_trim2_71 d_trim2_70 d_trim2_69 d_trim2_68 d_trim2_67 d_trim2_66 d_trim2_65 d_trim2_64
+ d_trim2n_63 d_trim2n_62 d_trim2n_61 d_trim2n_60 d_trim2n_59 d_trim2n_58 d_trim2n_57 d_trim2n_56
+ d_trim2n_55 d_trim2n_54 d_trim2n_53 d_trim2n_52 d_trim2n_51 d_trim2n_50 d_trim2n_49 d_trim2n_48
+ d_trim2n_47 d_trim2n_46 d_trim2n_45 d_trim2n_44 d_trim2n_43 d_trim2n_42 d_trim2n_41 d_trim2n_40
+ d_trim2n_39 d_trim2n_38 d_trim2n_37 d_trim2n_36 d_trim2n_35 d_trim2n_34 d_trim2n_33 d_trim2n_32
+ d_trim2n_31 d_trim2n_30 d_trim2n_29 d_trim2n_28 d_trim2n_27 d_trim2n_26 d_trim2n_25 d_trim2n_24
+ d_trim2n_23 d_trim2n_22 d_trim2n_21 d_trim2n_20 d_trim2n_19 d_trim2n_18 d_trim2n_17 d_trim2n_16
+ d_trim2n_15 d_trim2n_14 d_trim2n_13 d_trim2n_12 d_trim2n_11 d_trim2n_10 d_trim2n_9 d_trim2n_8
+ d_trim2n_7 d_trim2n_6 d_trim2n_5 d_trim2n_4 d_trim2n_3 d_trim2n_2 d_trim2n_1 d_trim2n_0 d_code1_6
+ d_code1_5 d_code1_4 d_code1_3 d_code1_2 d_code1_1 d_code1_0 d_code2_6 d_code2_5 d_code2_4
+ d_code2_3 d_code2_2 d_code2_1 d_code2_0] controller

* Calibration controls through the bench's source impedance
acal [d_cal1 d_cal2 d_force1_1 d_force1_0 d_force2_1 d_force2_0 d_dither2 d_dither1 d_dither0]
+ [drv_cal1 drv_cal2 drv_force1_1 drv_force1_0 drv_force2_1 drv_force2_0 drv_dither2 drv_dither1
+ drv_dither0] todrive
rcal1 drv_cal1     cal1     1k
rcal2 drv_cal2     cal2     1k
rf11  drv_force1_1 force1_1 1k
rf10  drv_force1_0 force1_0 1k
rf21  drv_force2_1 force2_1 1k
rf20  drv_force2_0 force2_0 1k
rd2   drv_dither2  dither2  1k
rd1   drv_dither1  dither1  1k
rd0   drv_dither0  dither0  1k

* Trim lines through the bench's source impedance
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
+ trim1_118 trim1_119 trim1_120 trim1_121 trim1_122 trim1_123 trim1_124 trim1_125 trim1_126
+ d_trim1n_0 d_trim1n_1 d_trim1n_2 d_trim1n_3 d_trim1n_4 d_trim1n_5 d_trim1n_6 d_trim1n_7 d_trim1n_8
+ d_trim1n_9 d_trim1n_10 d_trim1n_11 d_trim1n_12 d_trim1n_13 d_trim1n_14 d_trim1n_15 d_trim1n_16
+ d_trim1n_17 d_trim1n_18 d_trim1n_19 d_trim1n_20 d_trim1n_21 d_trim1n_22 d_trim1n_23 d_trim1n_24
+ d_trim1n_25 d_trim1n_26 d_trim1n_27 d_trim1n_28 d_trim1n_29 d_trim1n_30 d_trim1n_31 d_trim1n_32
+ d_trim1n_33 d_trim1n_34 d_trim1n_35 d_trim1n_36 d_trim1n_37 d_trim1n_38 d_trim1n_39 d_trim1n_40
+ d_trim1n_41 d_trim1n_42 d_trim1n_43 d_trim1n_44 d_trim1n_45 d_trim1n_46 d_trim1n_47 d_trim1n_48
+ d_trim1n_49 d_trim1n_50 d_trim1n_51 d_trim1n_52 d_trim1n_53 d_trim1n_54 d_trim1n_55 d_trim1n_56
+ d_trim1n_57 d_trim1n_58 d_trim1n_59 d_trim1n_60 d_trim1n_61 d_trim1n_62 d_trim1n_63 d_trim1_64
+ d_trim1_65 d_trim1_66 d_trim1_67 d_trim1_68 d_trim1_69 d_trim1_70 d_trim1_71 d_trim1_72 d_trim1_73
+ d_trim1_74 d_trim1_75 d_trim1_76 d_trim1_77 d_trim1_78 d_trim1_79 d_trim1_80 d_trim1_81 d_trim1_82
+ d_trim1_83 d_trim1_84 d_trim1_85 d_trim1_86 d_trim1_87 d_trim1_88 d_trim1_89 d_trim1_90 d_trim1_91
+ d_trim1_92 d_trim1_93 d_trim1_94 d_trim1_95 d_trim1_96 d_trim1_97 d_trim1_98 d_trim1_99
+ d_trim1_100 d_trim1_101 d_trim1_102 d_trim1_103 d_trim1_104 d_trim1_105 d_trim1_106 d_trim1_107
+ d_trim1_108 d_trim1_109 d_trim1_110 d_trim1_111 d_trim1_112 d_trim1_113 d_trim1_114 d_trim1_115
+ d_trim1_116 d_trim1_117 d_trim1_118 d_trim1_119 d_trim1_120 d_trim1_121 d_trim1_122 d_trim1_123
+ d_trim1_124 d_trim1_125 d_trim1_126 trimlines level={vdd}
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
+ trim2_118 trim2_119 trim2_120 trim2_121 trim2_122 trim2_123 trim2_124 trim2_125 trim2_126
+ d_trim2n_0 d_trim2n_1 d_trim2n_2 d_trim2n_3 d_trim2n_4 d_trim2n_5 d_trim2n_6 d_trim2n_7 d_trim2n_8
+ d_trim2n_9 d_trim2n_10 d_trim2n_11 d_trim2n_12 d_trim2n_13 d_trim2n_14 d_trim2n_15 d_trim2n_16
+ d_trim2n_17 d_trim2n_18 d_trim2n_19 d_trim2n_20 d_trim2n_21 d_trim2n_22 d_trim2n_23 d_trim2n_24
+ d_trim2n_25 d_trim2n_26 d_trim2n_27 d_trim2n_28 d_trim2n_29 d_trim2n_30 d_trim2n_31 d_trim2n_32
+ d_trim2n_33 d_trim2n_34 d_trim2n_35 d_trim2n_36 d_trim2n_37 d_trim2n_38 d_trim2n_39 d_trim2n_40
+ d_trim2n_41 d_trim2n_42 d_trim2n_43 d_trim2n_44 d_trim2n_45 d_trim2n_46 d_trim2n_47 d_trim2n_48
+ d_trim2n_49 d_trim2n_50 d_trim2n_51 d_trim2n_52 d_trim2n_53 d_trim2n_54 d_trim2n_55 d_trim2n_56
+ d_trim2n_57 d_trim2n_58 d_trim2n_59 d_trim2n_60 d_trim2n_61 d_trim2n_62 d_trim2n_63 d_trim2_64
+ d_trim2_65 d_trim2_66 d_trim2_67 d_trim2_68 d_trim2_69 d_trim2_70 d_trim2_71 d_trim2_72 d_trim2_73
+ d_trim2_74 d_trim2_75 d_trim2_76 d_trim2_77 d_trim2_78 d_trim2_79 d_trim2_80 d_trim2_81 d_trim2_82
+ d_trim2_83 d_trim2_84 d_trim2_85 d_trim2_86 d_trim2_87 d_trim2_88 d_trim2_89 d_trim2_90 d_trim2_91
+ d_trim2_92 d_trim2_93 d_trim2_94 d_trim2_95 d_trim2_96 d_trim2_97 d_trim2_98 d_trim2_99
+ d_trim2_100 d_trim2_101 d_trim2_102 d_trim2_103 d_trim2_104 d_trim2_105 d_trim2_106 d_trim2_107
+ d_trim2_108 d_trim2_109 d_trim2_110 d_trim2_111 d_trim2_112 d_trim2_113 d_trim2_114 d_trim2_115
+ d_trim2_116 d_trim2_117 d_trim2_118 d_trim2_119 d_trim2_120 d_trim2_121 d_trim2_122 d_trim2_123
+ d_trim2_124 d_trim2_125 d_trim2_126 trimlines level={vdd}

* Output code and valid
acode [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] todrive
