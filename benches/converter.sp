* ============================================================================
* converter.sp   testbench fixture around adc_core
* ============================================================================

* The including deck sets the params trim1 and trim2 and drives pdd, pdbd,
* inpd and innd.

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vvdda  vdda   0 {vdd}
vsource vddsrc 0 {vdd}
vsys   vsys   0 {vdd}
xsource ibiasd pd pdb vddsrc vsys 0 ibias_source
vibias ibiasd ibias 0

* ----------------------------------------------------------------------------
* Clock, power-down and control pins
* ----------------------------------------------------------------------------

vclk  clkd 0 pulse(0 {vdd} 10n 0.5n 0.5n 99.5n {period})
rclk  clkd clk 50
rpd   pdd  pd 1k
rpdb  pdbd pdb 1k
vlow  low  0 0
rcal1 low cal1 1k
rcal2 low cal2 1k
rf11  low force1_1 1k
rf10  low force1_0 1k
rf21  low force2_1 1k
rf20  low force2_0 1k
rd2   low dither2 1k
rd1   low dither1 1k
rd0   low dither0 1k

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
* Converter, trim lines and controller loads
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
+ trim1_118 trim1_119 trim1_120 trim1_121 trim1_122 trim1_123 trim1_124 trim1_125 trim1_126 0
+ trimdrive code={trim1} level={vdd}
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
+ trim2_118 trim2_119 trim2_120 trim2_121 trim2_122 trim2_123 trim2_124 trim2_125 trim2_126 0
+ trimdrive code={trim2} level={vdd}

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
