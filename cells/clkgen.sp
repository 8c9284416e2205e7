* ============================================================================
* clkgen.sp   non-overlapping phases, early phases and strobes
* ============================================================================

.subckt clkgen clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb st1 st2 vdda vssa

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
* Gate the clock at the input so nothing behind it toggles in power-down.
* The clk device sits next to vssa, so in power-down it only moves the
* isolated stack node and clkoff stays high.
XMpdn  pdb    pd   vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, static level
XMpdp  pdb    pd   vdda  vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; minimum, static level

XMgn1  clkoff pdb  gmid  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; two in series, drives three gate inputs
XMgn2  gmid   clk  vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; one of the two gates on clk
XMgp1  clkoff pdb  vdda  vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; equal rise and fall with the NMOS stack
XMgp2  clkoff clk  vdda  vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; equal rise and fall with the NMOS stack

XMonn  clkon  clkoff vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; drives two gate inputs
XMonp  clkon  clkoff vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1     ; twice the NMOS for equal edges

* ----------------------------------------------------------------------------
* Non-overlap latch
* ----------------------------------------------------------------------------
* Each side waits for the other's loaded phase line to fall. clkoff is high
* in power-down and would let phi2 run high, so pd is a third input there.
XMs1n1 set1  clkoff vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; drives the delay and one NAND input
XMs1n2 set1  phi2   vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; drives the delay and one NAND input
XMs1p1 s1mid clkoff vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1     ; two in series, equal edges with the NMOS
XMs1p2 set1  phi2   s1mid vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1    ; two in series, equal edges with the NMOS

XMs2n1 set2  clkon  vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; drives the delay and one NAND input
XMs2n2 set2  phi1   vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; drives the delay and one NAND input
XMs2n3 set2  pd     vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 ; holds set2 low in power-down
XMs2p1 s2top clkon  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1     ; three in series, equal edges with the NMOS
XMs2p2 s2mid phi1   s2top vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1    ; three in series, equal edges with the NMOS
XMs2p3 set2  pd     s2mid vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1    ; three in series, equal edges with the NMOS

* ----------------------------------------------------------------------------
* Early edge delay
* ----------------------------------------------------------------------------
* Two long-channel inverters replace the buffer chain. Their delay sets both
* the early lead and most of the non-overlap.
XMd1an slow1 set1  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; L 3, slow fall sets the non-overlap
XMd1ap slow1 set1  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; L 2, slow rise sets the early lead
XMd1bn late1 slow1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; L 2, slow fall sets the early lead and loads slow1
XMd1bp late1 slow1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; L 0.5, drives two gate inputs

XMd2an slow2 set2  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; as XMd1an
XMd2ap slow2 set2  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; as XMd1ap
XMd2bn late2 slow2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 ; as XMd1bn
XMd2bp late2 slow2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 ; as XMd1bp

* ----------------------------------------------------------------------------
* Early and main phase pre-drivers
* ----------------------------------------------------------------------------
* Early phases rise with the delayed edge and fall with the undelayed one.
* The NAND and the inverter beside it carry the same load, so early and main
* phases rise together.
XMe1n1 early1b set1  e1mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; two in series, 80 fF of driver gate
XMe1n2 e1mid   late1 vssa  vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; two in series, 80 fF of driver gate
XMe1p1 early1b set1  vdda  vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 80 fF of driver gate
XMe1p2 early1b late1 vdda  vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 80 fF of driver gate
XMm1n  main1b  late1 vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; same pull-down as the NAND stack
XMm1p  main1b  late1 vdda  vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; same pull-up as the NAND

XMe2n1 early2b set2  e2mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; as XMe1n1
XMe2n2 e2mid   late2 vssa  vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; as XMe1n2
XMe2p1 early2b set2  vdda  vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; as XMe1p1
XMe2p2 early2b late2 vdda  vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; as XMe1p2
XMm2n  main2b  late2 vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; as XMm1n
XMm2p  main2b  late2 vdda  vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; as XMm1p

* True copies for the complement drivers
XMe1tn early1 early1b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 80 fF of driver gate
XMe1tp early1 early1b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; twice the NMOS for equal edges
XMm1tn main1  main1b  vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 80 fF of driver gate
XMm1tp main1  main1b  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; twice the NMOS for equal edges
XMe2tn early2 early2b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 80 fF of driver gate
XMe2tp early2 early2b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; twice the NMOS for equal edges
XMm2tn main2  main2b  vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 80 fF of driver gate
XMm2tp main2  main2b  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; twice the NMOS for equal edges

* ----------------------------------------------------------------------------
* Phase drivers, 2 pF a line
* ----------------------------------------------------------------------------
* Every PMOS in this cell is hvt. With standard-vt PMOS the drivers leaked
* 2.4 uA in power-down at ff_hot, against 0.01 uA now.
XMo1n   phi1   main1b  vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; 4.3 mA at full drive, 2 pF edge under 1 ns
XMo1p   phi1   main1b  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 ; hvt against power-down leakage, 2 pF edge under 1 ns
XMo1bn  phi1b  main1   vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; as XMo1n
XMo1bp  phi1b  main1   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 ; as XMo1p
XMo1en  phi1e  early1b vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; as XMo1n
XMo1ep  phi1e  early1b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 ; as XMo1p
XMo1ebn phi1eb early1  vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; as XMo1n
XMo1ebp phi1eb early1  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 ; as XMo1p

XMo2n   phi2   main2b  vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; as XMo1n
XMo2p   phi2   main2b  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 ; as XMo1p
XMo2bn  phi2b  main2   vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; as XMo1n
XMo2bp  phi2b  main2   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 ; as XMo1p
XMo2en  phi2e  early2b vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; as XMo1n
XMo2ep  phi2e  early2b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 ; as XMo1p
XMo2ebn phi2eb early2  vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; as XMo1n
XMo2ebp phi2eb early2  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 ; as XMo1p

* ----------------------------------------------------------------------------
* Strobes
* ----------------------------------------------------------------------------
* Each strobe rises once its loaded early line has fallen and ends at the
* next clock edge, which also resets the comparators.
XMt1n1 strobe1b phi1eb t1a  vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; three in series, 15 fF in 0.1 ns
XMt1n2 t1a      clkoff t1b  vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; three in series, 15 fF in 0.1 ns
XMt1n3 t1b      pdb    vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; three in series, 15 fF in 0.1 ns
XMt1p1 strobe1b phi1eb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1       ; ends the strobe, 15 fF in 0.2 ns
XMt1p2 strobe1b clkoff vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1       ; ends the strobe, 15 fF in 0.2 ns
XMt1p3 strobe1b pdb    vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1       ; holds st1 low in power-down

XMt2n1 strobe2b phi2eb t2a  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; two in series, 15 fF in 0.1 ns
XMt2n2 t2a      clkon  vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; two in series, 15 fF in 0.1 ns
XMt2p1 strobe2b phi2eb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; ends the strobe, 15 fF in 0.2 ns
XMt2p2 strobe2b clkon  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; ends the strobe, 15 fF in 0.2 ns

XMst1n st1 strobe1b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; 11 comparators, 0.2 pF falling in 0.3 ns
XMst1p st1 strobe1b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; hvt, 0.2 pF rising in under 1 ns
XMst2n st2 strobe2b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; as XMst1n
XMst2p st2 strobe2b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; as XMst1p

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_clkon  clkon  vssa 2f ; wire
cw_clkoff clkoff vssa 2f ; wire
cw_set1   set1   vssa 2f ; wire
cw_set2   set2   vssa 2f ; wire

.ends clkgen
