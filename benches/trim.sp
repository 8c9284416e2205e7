trim bench: refbuf with trimdac, code sweep, wake and power-down current
* ============================================================================
* trim.sp   trim DAC transfer, wake and power-down current
* ============================================================================

.param code=98 asleep=0

* ----------------------------------------------------------------------------
* Supplies, targets and bias
* ----------------------------------------------------------------------------
vvdd    vdda   0  {vdd}
vvddb   vddb   0  {vdd}
vpin    pin    0  1.2
vnin    nin    0  0.6
vcin    cin    0  0.9
rpin    pin    refp_in  1k
rnin    nin    refn_in  1k
rcin    cin    cm_in    1k

* The code sweep runs with pd low. The wake run starts in power-down and
* releases pd at 0.2 us.
vpd     pd_s   0  pwl(0 {vdd*asleep} 0.2u {vdd*asleep} 0.201u 0)
rpd     pd_s   pd  50

* Stand-in for two outputs of the bias cell: PMOS mirrors on their own supply,
* cut by pd like the real ones.
iref    bref   0  5u
XMBD    bref   bref  vddb  vddb  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long mirror diode, 5 uA
XMB1    bsw1   bref  vddb  vddb  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 output, 5 uA
XMS1    biasr  pd    bsw1  vddb  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pd switch, small drop at 5 uA
XMB2    bsw2   bref  vddb  vddb  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 output, 5 uA
XMS2    biast  pd    bsw2  vddb  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pd switch

xref refp_in refn_in cm_in trimp trimn biasr pd refp refn vcm tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdda 0 refbuf
xtrim t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 biast pd trimp trimn vdda 0 trimdac

* Comparator gates on the taps
ctap1  tap1  0  20f
ctap2  tap2  0  20f
ctap3  tap3  0  20f
ctap4  tap4  0  20f
ctap5  tap5  0  20f
ctap6  tap6  0  20f
ctap7  tap7  0  20f

* ----------------------------------------------------------------------------
* Thermometer lines
* ----------------------------------------------------------------------------
vt0    ts0    0 {(0 < code) ? vdd : 0}
rt0    ts0    t0 50
vt1    ts1    0 {(1 < code) ? vdd : 0}
rt1    ts1    t1 50
vt2    ts2    0 {(2 < code) ? vdd : 0}
rt2    ts2    t2 50
vt3    ts3    0 {(3 < code) ? vdd : 0}
rt3    ts3    t3 50
vt4    ts4    0 {(4 < code) ? vdd : 0}
rt4    ts4    t4 50
vt5    ts5    0 {(5 < code) ? vdd : 0}
rt5    ts5    t5 50
vt6    ts6    0 {(6 < code) ? vdd : 0}
rt6    ts6    t6 50
vt7    ts7    0 {(7 < code) ? vdd : 0}
rt7    ts7    t7 50
vt8    ts8    0 {(8 < code) ? vdd : 0}
rt8    ts8    t8 50
vt9    ts9    0 {(9 < code) ? vdd : 0}
rt9    ts9    t9 50
vt10   ts10   0 {(10 < code) ? vdd : 0}
rt10   ts10   t10 50
vt11   ts11   0 {(11 < code) ? vdd : 0}
rt11   ts11   t11 50
vt12   ts12   0 {(12 < code) ? vdd : 0}
rt12   ts12   t12 50
vt13   ts13   0 {(13 < code) ? vdd : 0}
rt13   ts13   t13 50
vt14   ts14   0 {(14 < code) ? vdd : 0}
rt14   ts14   t14 50
vt15   ts15   0 {(15 < code) ? vdd : 0}
rt15   ts15   t15 50
vt16   ts16   0 {(16 < code) ? vdd : 0}
rt16   ts16   t16 50
vt17   ts17   0 {(17 < code) ? vdd : 0}
rt17   ts17   t17 50
vt18   ts18   0 {(18 < code) ? vdd : 0}
rt18   ts18   t18 50
vt19   ts19   0 {(19 < code) ? vdd : 0}
rt19   ts19   t19 50
vt20   ts20   0 {(20 < code) ? vdd : 0}
rt20   ts20   t20 50
vt21   ts21   0 {(21 < code) ? vdd : 0}
rt21   ts21   t21 50
vt22   ts22   0 {(22 < code) ? vdd : 0}
rt22   ts22   t22 50
vt23   ts23   0 {(23 < code) ? vdd : 0}
rt23   ts23   t23 50
vt24   ts24   0 {(24 < code) ? vdd : 0}
rt24   ts24   t24 50
vt25   ts25   0 {(25 < code) ? vdd : 0}
rt25   ts25   t25 50
vt26   ts26   0 {(26 < code) ? vdd : 0}
rt26   ts26   t26 50
vt27   ts27   0 {(27 < code) ? vdd : 0}
rt27   ts27   t27 50
vt28   ts28   0 {(28 < code) ? vdd : 0}
rt28   ts28   t28 50
vt29   ts29   0 {(29 < code) ? vdd : 0}
rt29   ts29   t29 50
vt30   ts30   0 {(30 < code) ? vdd : 0}
rt30   ts30   t30 50
vt31   ts31   0 {(31 < code) ? vdd : 0}
rt31   ts31   t31 50
vt32   ts32   0 {(32 < code) ? vdd : 0}
rt32   ts32   t32 50
vt33   ts33   0 {(33 < code) ? vdd : 0}
rt33   ts33   t33 50
vt34   ts34   0 {(34 < code) ? vdd : 0}
rt34   ts34   t34 50
vt35   ts35   0 {(35 < code) ? vdd : 0}
rt35   ts35   t35 50
vt36   ts36   0 {(36 < code) ? vdd : 0}
rt36   ts36   t36 50
vt37   ts37   0 {(37 < code) ? vdd : 0}
rt37   ts37   t37 50
vt38   ts38   0 {(38 < code) ? vdd : 0}
rt38   ts38   t38 50
vt39   ts39   0 {(39 < code) ? vdd : 0}
rt39   ts39   t39 50
vt40   ts40   0 {(40 < code) ? vdd : 0}
rt40   ts40   t40 50
vt41   ts41   0 {(41 < code) ? vdd : 0}
rt41   ts41   t41 50
vt42   ts42   0 {(42 < code) ? vdd : 0}
rt42   ts42   t42 50
vt43   ts43   0 {(43 < code) ? vdd : 0}
rt43   ts43   t43 50
vt44   ts44   0 {(44 < code) ? vdd : 0}
rt44   ts44   t44 50
vt45   ts45   0 {(45 < code) ? vdd : 0}
rt45   ts45   t45 50
vt46   ts46   0 {(46 < code) ? vdd : 0}
rt46   ts46   t46 50
vt47   ts47   0 {(47 < code) ? vdd : 0}
rt47   ts47   t47 50
vt48   ts48   0 {(48 < code) ? vdd : 0}
rt48   ts48   t48 50
vt49   ts49   0 {(49 < code) ? vdd : 0}
rt49   ts49   t49 50
vt50   ts50   0 {(50 < code) ? vdd : 0}
rt50   ts50   t50 50
vt51   ts51   0 {(51 < code) ? vdd : 0}
rt51   ts51   t51 50
vt52   ts52   0 {(52 < code) ? vdd : 0}
rt52   ts52   t52 50
vt53   ts53   0 {(53 < code) ? vdd : 0}
rt53   ts53   t53 50
vt54   ts54   0 {(54 < code) ? vdd : 0}
rt54   ts54   t54 50
vt55   ts55   0 {(55 < code) ? vdd : 0}
rt55   ts55   t55 50
vt56   ts56   0 {(56 < code) ? vdd : 0}
rt56   ts56   t56 50
vt57   ts57   0 {(57 < code) ? vdd : 0}
rt57   ts57   t57 50
vt58   ts58   0 {(58 < code) ? vdd : 0}
rt58   ts58   t58 50
vt59   ts59   0 {(59 < code) ? vdd : 0}
rt59   ts59   t59 50
vt60   ts60   0 {(60 < code) ? vdd : 0}
rt60   ts60   t60 50
vt61   ts61   0 {(61 < code) ? vdd : 0}
rt61   ts61   t61 50
vt62   ts62   0 {(62 < code) ? vdd : 0}
rt62   ts62   t62 50
vt63   ts63   0 {(63 < code) ? vdd : 0}
rt63   ts63   t63 50
vt64   ts64   0 {(64 < code) ? vdd : 0}
rt64   ts64   t64 50
vt65   ts65   0 {(65 < code) ? vdd : 0}
rt65   ts65   t65 50
vt66   ts66   0 {(66 < code) ? vdd : 0}
rt66   ts66   t66 50
vt67   ts67   0 {(67 < code) ? vdd : 0}
rt67   ts67   t67 50
vt68   ts68   0 {(68 < code) ? vdd : 0}
rt68   ts68   t68 50
vt69   ts69   0 {(69 < code) ? vdd : 0}
rt69   ts69   t69 50
vt70   ts70   0 {(70 < code) ? vdd : 0}
rt70   ts70   t70 50
vt71   ts71   0 {(71 < code) ? vdd : 0}
rt71   ts71   t71 50
vt72   ts72   0 {(72 < code) ? vdd : 0}
rt72   ts72   t72 50
vt73   ts73   0 {(73 < code) ? vdd : 0}
rt73   ts73   t73 50
vt74   ts74   0 {(74 < code) ? vdd : 0}
rt74   ts74   t74 50
vt75   ts75   0 {(75 < code) ? vdd : 0}
rt75   ts75   t75 50
vt76   ts76   0 {(76 < code) ? vdd : 0}
rt76   ts76   t76 50
vt77   ts77   0 {(77 < code) ? vdd : 0}
rt77   ts77   t77 50
vt78   ts78   0 {(78 < code) ? vdd : 0}
rt78   ts78   t78 50
vt79   ts79   0 {(79 < code) ? vdd : 0}
rt79   ts79   t79 50
vt80   ts80   0 {(80 < code) ? vdd : 0}
rt80   ts80   t80 50
vt81   ts81   0 {(81 < code) ? vdd : 0}
rt81   ts81   t81 50
vt82   ts82   0 {(82 < code) ? vdd : 0}
rt82   ts82   t82 50
vt83   ts83   0 {(83 < code) ? vdd : 0}
rt83   ts83   t83 50
vt84   ts84   0 {(84 < code) ? vdd : 0}
rt84   ts84   t84 50
vt85   ts85   0 {(85 < code) ? vdd : 0}
rt85   ts85   t85 50
vt86   ts86   0 {(86 < code) ? vdd : 0}
rt86   ts86   t86 50
vt87   ts87   0 {(87 < code) ? vdd : 0}
rt87   ts87   t87 50
vt88   ts88   0 {(88 < code) ? vdd : 0}
rt88   ts88   t88 50
vt89   ts89   0 {(89 < code) ? vdd : 0}
rt89   ts89   t89 50
vt90   ts90   0 {(90 < code) ? vdd : 0}
rt90   ts90   t90 50
vt91   ts91   0 {(91 < code) ? vdd : 0}
rt91   ts91   t91 50
vt92   ts92   0 {(92 < code) ? vdd : 0}
rt92   ts92   t92 50
vt93   ts93   0 {(93 < code) ? vdd : 0}
rt93   ts93   t93 50
vt94   ts94   0 {(94 < code) ? vdd : 0}
rt94   ts94   t94 50
vt95   ts95   0 {(95 < code) ? vdd : 0}
rt95   ts95   t95 50
vt96   ts96   0 {(96 < code) ? vdd : 0}
rt96   ts96   t96 50
vt97   ts97   0 {(97 < code) ? vdd : 0}
rt97   ts97   t97 50
vt98   ts98   0 {(98 < code) ? vdd : 0}
rt98   ts98   t98 50
vt99   ts99   0 {(99 < code) ? vdd : 0}
rt99   ts99   t99 50
vt100  ts100  0 {(100 < code) ? vdd : 0}
rt100  ts100  t100 50
vt101  ts101  0 {(101 < code) ? vdd : 0}
rt101  ts101  t101 50
vt102  ts102  0 {(102 < code) ? vdd : 0}
rt102  ts102  t102 50
vt103  ts103  0 {(103 < code) ? vdd : 0}
rt103  ts103  t103 50
vt104  ts104  0 {(104 < code) ? vdd : 0}
rt104  ts104  t104 50
vt105  ts105  0 {(105 < code) ? vdd : 0}
rt105  ts105  t105 50
vt106  ts106  0 {(106 < code) ? vdd : 0}
rt106  ts106  t106 50
vt107  ts107  0 {(107 < code) ? vdd : 0}
rt107  ts107  t107 50
vt108  ts108  0 {(108 < code) ? vdd : 0}
rt108  ts108  t108 50
vt109  ts109  0 {(109 < code) ? vdd : 0}
rt109  ts109  t109 50
vt110  ts110  0 {(110 < code) ? vdd : 0}
rt110  ts110  t110 50
vt111  ts111  0 {(111 < code) ? vdd : 0}
rt111  ts111  t111 50
vt112  ts112  0 {(112 < code) ? vdd : 0}
rt112  ts112  t112 50
vt113  ts113  0 {(113 < code) ? vdd : 0}
rt113  ts113  t113 50
vt114  ts114  0 {(114 < code) ? vdd : 0}
rt114  ts114  t114 50
vt115  ts115  0 {(115 < code) ? vdd : 0}
rt115  ts115  t115 50
vt116  ts116  0 {(116 < code) ? vdd : 0}
rt116  ts116  t116 50
vt117  ts117  0 {(117 < code) ? vdd : 0}
rt117  ts117  t117 50
vt118  ts118  0 {(118 < code) ? vdd : 0}
rt118  ts118  t118 50
vt119  ts119  0 {(119 < code) ? vdd : 0}
rt119  ts119  t119 50
vt120  ts120  0 {(120 < code) ? vdd : 0}
rt120  ts120  t120 50
vt121  ts121  0 {(121 < code) ? vdd : 0}
rt121  ts121  t121 50
vt122  ts122  0 {(122 < code) ? vdd : 0}
rt122  ts122  t122 50
vt123  ts123  0 {(123 < code) ? vdd : 0}
rt123  ts123  t123 50
vt124  ts124  0 {(124 < code) ? vdd : 0}
rt124  ts124  t124 50
vt125  ts125  0 {(125 < code) ? vdd : 0}
rt125  ts125  t125 50
vt126  ts126  0 {(126 < code) ? vdd : 0}
rt126  ts126  t126 50

.control
save v(refp) v(refn)
alterparam code=0
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c0 = $&vr
alterparam code=1
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c1 = $&vr
alterparam code=2
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c2 = $&vr
alterparam code=3
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c3 = $&vr
alterparam code=4
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c4 = $&vr
alterparam code=5
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c5 = $&vr
alterparam code=58
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c58 = $&vr
alterparam code=59
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c59 = $&vr
alterparam code=60
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c60 = $&vr
alterparam code=61
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c61 = $&vr
alterparam code=62
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c62 = $&vr
alterparam code=63
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c63 = $&vr
alterparam code=64
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c64 = $&vr
alterparam code=65
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c65 = $&vr
alterparam code=66
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c66 = $&vr
alterparam code=67
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c67 = $&vr
alterparam code=68
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c68 = $&vr
alterparam code=69
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c69 = $&vr
alterparam code=70
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c70 = $&vr
alterparam code=122
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c122 = $&vr
alterparam code=123
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c123 = $&vr
alterparam code=124
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c124 = $&vr
alterparam code=125
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c125 = $&vr
alterparam code=126
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c126 = $&vr
alterparam code=127
reset
op
let vr = (v(refp) - v(refn))*1000 - 500
set c127 = $&vr
compose sweep values $c0 $c1 $c2 $c3 $c4 $c5 $c58 $c59 $c60 $c61 $c62 $c63 $c64 $c65 $c66 $c67 $c68 $c69 $c70 $c122 $c123 $c124 $c125 $c126 $c127
let vref0_mv = 500 + sweep[0]
let vref64_mv = 500 + sweep[12]
let vref127_mv = 500 + sweep[24]
let up = (vref127_mv - vref64_mv)/vref64_mv*100
let down = (vref64_mv - vref0_mv)/vref64_mv*100
let span_pct = up*(up le down) + down*(down lt up)
let step_pct = (vref127_mv - vref0_mv)/127/vref64_mv*100
let monotonic_errors = 0
let monotonic_errors = monotonic_errors + (sweep[1] le sweep[0])
let monotonic_errors = monotonic_errors + (sweep[2] le sweep[1])
let monotonic_errors = monotonic_errors + (sweep[3] le sweep[2])
let monotonic_errors = monotonic_errors + (sweep[4] le sweep[3])
let monotonic_errors = monotonic_errors + (sweep[5] le sweep[4])
let monotonic_errors = monotonic_errors + (sweep[7] le sweep[6])
let monotonic_errors = monotonic_errors + (sweep[8] le sweep[7])
let monotonic_errors = monotonic_errors + (sweep[9] le sweep[8])
let monotonic_errors = monotonic_errors + (sweep[10] le sweep[9])
let monotonic_errors = monotonic_errors + (sweep[11] le sweep[10])
let monotonic_errors = monotonic_errors + (sweep[12] le sweep[11])
let monotonic_errors = monotonic_errors + (sweep[13] le sweep[12])
let monotonic_errors = monotonic_errors + (sweep[14] le sweep[13])
let monotonic_errors = monotonic_errors + (sweep[15] le sweep[14])
let monotonic_errors = monotonic_errors + (sweep[16] le sweep[15])
let monotonic_errors = monotonic_errors + (sweep[17] le sweep[16])
let monotonic_errors = monotonic_errors + (sweep[18] le sweep[17])
let monotonic_errors = monotonic_errors + (sweep[20] le sweep[19])
let monotonic_errors = monotonic_errors + (sweep[21] le sweep[20])
let monotonic_errors = monotonic_errors + (sweep[22] le sweep[21])
let monotonic_errors = monotonic_errors + (sweep[23] le sweep[22])
let monotonic_errors = monotonic_errors + (sweep[24] le sweep[23])
print vref0_mv vref64_mv vref127_mv span_pct step_pct monotonic_errors

* Wake from the power-down operating point at code 98
alterparam code=98
alterparam asleep=1
reset
save v(refp) v(refn) i(vvdd)
tran 0.5n 4u
let vd = v(refp) - v(refn)
meas tran settled find vd at=4u
let outside = abs(vd - settled) gt 0.0003
let wake_clocks = ceil((vecmax(time*outside) - 0.2u)/200n)
meas tran ipd avg i(vvdd) from=0.05u to=0.19u
let pd_current_ua = abs(ipd)*1e6
print wake_clocks pd_current_ua
.endc

.end
