yamrefpipe model: amplifier noise of each stage in its amplification phase
* ============================================================================
* noise.sp   output noise of the three MDAC amplifier loops
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/ibias_source.sp

* ----------------------------------------------------------------------------
* Supplies, bias and references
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

* bias outputs of absent cells into their input diodes
xmload4 bota4 bota4 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload5 bota5 bota5 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload6 bota6 bota6 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload7 bota7 bota7 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload8 bota8 bota8 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmref1  bref1 bref1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; refbuf input diode
xmref2  bref2 bref2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; refbuf input diode
xmref3  bref3 bref3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; refbuf input diode
xmtrim1 btrim1 btrim1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; trimdac input diode
xmtrim2 btrim2 btrim2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; trimdac input diode

vrefp refpd 0 1.2
rrefp refpd refp 10
vrefn refnd 0 0.6
rrefn refnd refn 10
vcm   cmd   0 0.9
rcm   cmd   vcm  10

* ----------------------------------------------------------------------------
* Static phases, each stage amplifying with D = 0 while its load samples
* ----------------------------------------------------------------------------

vhi  his 0 {vdd}
rhi  his hi 50
vlo  los 0 0
rlo  los lo 50

* Each load is the next stage's C1 + C2 a side from the capacitor deck, so
* the next stage's sampling noise is left to its own figure.
rin1p vcm in1p 50
rin1n vcm in1n 50
xs1 in1p in1n o1p o1n o1p o1n refp refn vcm lo hi lo lo lo lo lo lo hi lo hi hi lo bota1 lo vdda 0 mdac1
cl1p o1p 0 @LOAD1@
cl1n o1n 0 @LOAD1@

rin2p vcm in2p 50
rin2n vcm in2n 50
xs2 in2p in2n o2p o2n o2p o2n refp refn vcm lo hi lo lo lo lo lo lo hi lo hi hi lo bota2 lo vdda 0 mdac2
cl2p o2p 0 @LOAD2@
cl2n o2n 0 @LOAD2@

rin3p vcm in3p 50
rin3n vcm in3n 50
xs3 in3p in3n o3p o3n o3p o3n refp refn vcm lo hi lo lo hi lo hi hi lo bota3 lo vdda 0 mdacbe
cl3p o3p 0 @LOADBE@
cl3n o3n 0 @LOADBE@

* ----------------------------------------------------------------------------
* Operating point of the floating nodes, bench only
* ----------------------------------------------------------------------------

* The summing nodes and the CMFB control nodes have no DC path in this
* phase. 10 Gohm from each summing node to vcm, and from each control node
* to vbref plus the output CM error, give them the operating point the
* switched circuit settles to. These resistors make no noise (noisy=0),
* all else in the deck makes its own, and no poly resistor is in it.
rs1p xs1.sump vcm 1e10 noisy=0
rs1n xs1.sumn vcm 1e10 noisy=0
bc1  c1 0 v = v(xs1.@VBREF1@) + (v(o1p) + v(o1n))/2 - v(vcm)
rc1  c1 xs1.@CMC1@ 1e10 noisy=0

rs2p xs2.sump vcm 1e10 noisy=0
rs2n xs2.sumn vcm 1e10 noisy=0
bc2  c2 0 v = v(xs2.xota.vbref) + (v(o2p) + v(o2n))/2 - v(vcm)
rc2  c2 xs2.xota.cmc 1e10 noisy=0

rs3p xs3.sump vcm 1e10 noisy=0
rs3n xs3.sumn vcm 1e10 noisy=0
bc3  c3 0 v = v(xs3.xota.vbref) + (v(o3p) + v(o3n))/2 - v(vcm)
rc3  c3 xs3.xota.cmc 1e10 noisy=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* KLU breaks .noise, so the Sparse solver is named. The noise analysis
* needs an input source, and this one drives nothing.
.options sparse
vnoise nnoise 0 dc 0 ac 1
rnoise nnoise 0 1k noisy=0

.control
set num_threads=1
op
@READ_INPUTS@

* output noise power, onoise_total being the rms integrated from 1 kHz to
* 10 GHz, past every loop's bandwidth
noise v(o1p,o1n) vnoise dec 10 1k 10g
let total = onoise_total * onoise_total
echo "onoise_1 $&total" >> noise.out
noise v(o2p,o2n) vnoise dec 10 1k 10g
let total = onoise_total * onoise_total
echo "onoise_2 $&total" >> noise.out
noise v(o3p,o3n) vnoise dec 10 1k 10g
let total = onoise_total * onoise_total
echo "onoise_be $&total" >> noise.out
rusage all
.endc

.end
