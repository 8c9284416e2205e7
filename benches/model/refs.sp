yamrefpipe model: reference domains at trim codes 0, 64 and 127
* ============================================================================
* refs.sp   reference domains and threshold taps
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/trimdrive.sp
.include @ROOT@/benches/ibias_source.sp

.csparam level = {vdd}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vvdda vdda 0 {vdd}
vsys  vsys 0 {vdd}
xsource ibias pd pdb vdda vsys 0 ibias_source
vpd   pdd  0 0
rpd   pdd  pd 1k
vpdb  pdbd 0 {vdd}
rpdb  pdbd pdb 1k

xbias ibias pd bota1 bota2 bota3 bota4 bota5 bota6 bota7 bota8 bref1 bref2 bref3 btrim1 btrim2
+ vdda 0 bias

* OTA bias inputs as diodes, as in the converter
xmload1 bota1 bota1 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota1 input diode
xmload2 bota2 bota2 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload3 bota3 bota3 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload4 bota4 bota4 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload5 bota5 bota5 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload6 bota6 bota6 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload7 bota7 bota7 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload8 bota8 bota8 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode

* ----------------------------------------------------------------------------
* Reference domains, stages 1 and 2 trimmed and the back end untrimmed
* ----------------------------------------------------------------------------

* DC only. The charge the DACs draw, under 1 uA a domain, is left out. At tt
* a 6 us transient ended within 1 uV of these operating points.

vrefp refpd 0 1.2
rrefp refpd refp_in 100
vrefn refnd 0 0.6
rrefn refnd refn_in 100
vcm   cmd   0 0.9
rcm   cmd   cm_in 100

xref1 refp_in refn_in cm_in trimp1 trimn1 bref1 pd refp1 refn1 vcm1
+ tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap1_6 tap1_7 vdda 0 refbuf
xtrimdac1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15 t1_16
+ t1_17 t1_18 t1_19 t1_20 t1_21 t1_22 t1_23 t1_24 t1_25 t1_26 t1_27 t1_28 t1_29 t1_30 t1_31 t1_32
+ t1_33 t1_34 t1_35 t1_36 t1_37 t1_38 t1_39 t1_40 t1_41 t1_42 t1_43 t1_44 t1_45 t1_46 t1_47 t1_48
+ t1_49 t1_50 t1_51 t1_52 t1_53 t1_54 t1_55 t1_56 t1_57 t1_58 t1_59 t1_60 t1_61 t1_62 t1_63 t1_64
+ t1_65 t1_66 t1_67 t1_68 t1_69 t1_70 t1_71 t1_72 t1_73 t1_74 t1_75 t1_76 t1_77 t1_78 t1_79 t1_80
+ t1_81 t1_82 t1_83 t1_84 t1_85 t1_86 t1_87 t1_88 t1_89 t1_90 t1_91 t1_92 t1_93 t1_94 t1_95 t1_96
+ t1_97 t1_98 t1_99 t1_100 t1_101 t1_102 t1_103 t1_104 t1_105 t1_106 t1_107 t1_108 t1_109 t1_110
+ t1_111 t1_112 t1_113 t1_114 t1_115 t1_116 t1_117 t1_118 t1_119 t1_120 t1_121 t1_122 t1_123 t1_124
+ t1_125 t1_126 btrim1 pd trimp1 trimn1 vdda 0 trimdac
xtrimdrive1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15
+ t1_16 t1_17 t1_18 t1_19 t1_20 t1_21 t1_22 t1_23 t1_24 t1_25 t1_26 t1_27 t1_28 t1_29 t1_30 t1_31
+ t1_32 t1_33 t1_34 t1_35 t1_36 t1_37 t1_38 t1_39 t1_40 t1_41 t1_42 t1_43 t1_44 t1_45 t1_46 t1_47
+ t1_48 t1_49 t1_50 t1_51 t1_52 t1_53 t1_54 t1_55 t1_56 t1_57 t1_58 t1_59 t1_60 t1_61 t1_62 t1_63
+ t1_64 t1_65 t1_66 t1_67 t1_68 t1_69 t1_70 t1_71 t1_72 t1_73 t1_74 t1_75 t1_76 t1_77 t1_78 t1_79
+ t1_80 t1_81 t1_82 t1_83 t1_84 t1_85 t1_86 t1_87 t1_88 t1_89 t1_90 t1_91 t1_92 t1_93 t1_94 t1_95
+ t1_96 t1_97 t1_98 t1_99 t1_100 t1_101 t1_102 t1_103 t1_104 t1_105 t1_106 t1_107 t1_108 t1_109
+ t1_110 t1_111 t1_112 t1_113 t1_114 t1_115 t1_116 t1_117 t1_118 t1_119 t1_120 t1_121 t1_122 t1_123
+ t1_124 t1_125 t1_126 0 trimdrive code=64 level={vdd}
xref2 refp_in refn_in cm_in trimp2 trimn2 bref2 pd refp2 refn2 vcm2
+ tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6 tap2_7 vdda 0 refbuf
xtrimdac2 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 t2_9 t2_10 t2_11 t2_12 t2_13 t2_14 t2_15 t2_16
+ t2_17 t2_18 t2_19 t2_20 t2_21 t2_22 t2_23 t2_24 t2_25 t2_26 t2_27 t2_28 t2_29 t2_30 t2_31 t2_32
+ t2_33 t2_34 t2_35 t2_36 t2_37 t2_38 t2_39 t2_40 t2_41 t2_42 t2_43 t2_44 t2_45 t2_46 t2_47 t2_48
+ t2_49 t2_50 t2_51 t2_52 t2_53 t2_54 t2_55 t2_56 t2_57 t2_58 t2_59 t2_60 t2_61 t2_62 t2_63 t2_64
+ t2_65 t2_66 t2_67 t2_68 t2_69 t2_70 t2_71 t2_72 t2_73 t2_74 t2_75 t2_76 t2_77 t2_78 t2_79 t2_80
+ t2_81 t2_82 t2_83 t2_84 t2_85 t2_86 t2_87 t2_88 t2_89 t2_90 t2_91 t2_92 t2_93 t2_94 t2_95 t2_96
+ t2_97 t2_98 t2_99 t2_100 t2_101 t2_102 t2_103 t2_104 t2_105 t2_106 t2_107 t2_108 t2_109 t2_110
+ t2_111 t2_112 t2_113 t2_114 t2_115 t2_116 t2_117 t2_118 t2_119 t2_120 t2_121 t2_122 t2_123 t2_124
+ t2_125 t2_126 btrim2 pd trimp2 trimn2 vdda 0 trimdac
xtrimdrive2 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 t2_9 t2_10 t2_11 t2_12 t2_13 t2_14 t2_15
+ t2_16 t2_17 t2_18 t2_19 t2_20 t2_21 t2_22 t2_23 t2_24 t2_25 t2_26 t2_27 t2_28 t2_29 t2_30 t2_31
+ t2_32 t2_33 t2_34 t2_35 t2_36 t2_37 t2_38 t2_39 t2_40 t2_41 t2_42 t2_43 t2_44 t2_45 t2_46 t2_47
+ t2_48 t2_49 t2_50 t2_51 t2_52 t2_53 t2_54 t2_55 t2_56 t2_57 t2_58 t2_59 t2_60 t2_61 t2_62 t2_63
+ t2_64 t2_65 t2_66 t2_67 t2_68 t2_69 t2_70 t2_71 t2_72 t2_73 t2_74 t2_75 t2_76 t2_77 t2_78 t2_79
+ t2_80 t2_81 t2_82 t2_83 t2_84 t2_85 t2_86 t2_87 t2_88 t2_89 t2_90 t2_91 t2_92 t2_93 t2_94 t2_95
+ t2_96 t2_97 t2_98 t2_99 t2_100 t2_101 t2_102 t2_103 t2_104 t2_105 t2_106 t2_107 t2_108 t2_109
+ t2_110 t2_111 t2_112 t2_113 t2_114 t2_115 t2_116 t2_117 t2_118 t2_119 t2_120 t2_121 t2_122 t2_123
+ t2_124 t2_125 t2_126 0 trimdrive code=64 level={vdd}
xref3 refp_in refn_in cm_in trimp3 trimn3 bref3 pd refp3 refn3 vcm3
+ tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6 tap3_7 vdda 0 refbuf

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
let ref1 = v(refp1) - v(refn1)
let ref2 = v(refp2) - v(refn2)
let refbe = v(refp3) - v(refn3)
echo "ref1_64 $&ref1"  > refs.out
echo "ref2_64 $&ref2" >> refs.out
echo "refbe $&refbe"  >> refs.out
let t13 = v(tap1_3)
let t15 = v(tap1_5)
let t23 = v(tap2_3)
let t25 = v(tap2_5)
let t32 = v(tap3_2)
let t33 = v(tap3_3)
let t34 = v(tap3_4)
let t35 = v(tap3_5)
let t36 = v(tap3_6)
echo "taps1 $&t13 $&t15" >> refs.out
echo "taps2 $&t23 $&t25" >> refs.out
echo "taps3 $&t32 $&t33 $&t34 $&t35 $&t36" >> refs.out

* The trim lines are driven by sources altered in place, one load for all
* three codes.
let line = 0
while line < 64
  alter v.xtrimdrive1.v$&line dc = 0
  alter v.xtrimdrive2.v$&line dc = 0
  let line = line + 1
end
op
let ref1 = v(refp1) - v(refn1)
let ref2 = v(refp2) - v(refn2)
echo "ref1_0 $&ref1" >> refs.out
echo "ref2_0 $&ref2" >> refs.out

let line = 0
while line < 127
  alter v.xtrimdrive1.v$&line dc = $&level
  alter v.xtrimdrive2.v$&line dc = $&level
  let line = line + 1
end
op
let ref1 = v(refp1) - v(refn1)
let ref2 = v(refp2) - v(refn2)
echo "ref1_127 $&ref1" >> refs.out
echo "ref2_127 $&ref2" >> refs.out
rusage all
.endc

.end
