yamrefpipe model: stage-1 sampling noise
* ============================================================================
* sample.sp   noise held by the stage-1 sampling network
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
xmload2 bota2 bota2 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload3 bota3 bota3 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload4 bota4 bota4 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload5 bota5 bota5 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload6 bota6 bota6 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload7 bota7 bota7 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmload8 bota8 bota8 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 ; ota input diode
xmbref1 bref1 bref1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; refbuf input diode
xmbref2 bref2 bref2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; refbuf input diode
xmbref3 bref3 bref3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; refbuf input diode
xmbtrim1 btrim1 btrim1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; trimdac input diode
xmbtrim2 btrim2 btrim2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; trimdac input diode

vrefp refpd 0 1.2
rrefp refpd refp 10
vrefn refnd 0 0.6
rrefn refnd refn 10
vcm   cmd   0 0.9
rcm   cmd   vcm  10

* ----------------------------------------------------------------------------
* Stage 1 held in its sampling phase, input at mid-scale
* ----------------------------------------------------------------------------

vhi  his 0 {vdd}
rhi  his hi 50
vlo  los 0 0
rlo  los lo 50
vin  ind 0 0.9
rinp ind inp 50
rinn ind inn 50

* D = 0, cal and dither off, phs and phse high, pha low
xdut inp inn o1p o1n o1p o1n refp refn vcm lo hi lo lo lo lo lo hi lo hi lo lo hi bota1 lo vdda 0 mdac1

* ----------------------------------------------------------------------------
* Operating point of the floating nodes, bench only
* ----------------------------------------------------------------------------

* Each bootstrap capacitor holds vdd while its switch is on, and the CMFB
* control node sits at vbref plus the output CM error. 10 Gohm paths set
* both, and make no noise (noisy=0). The total noise of an RC network does
* not depend on the switch resistances, so the bootstrap voltage, slightly
* under vdd in operation, hardly matters. No poly resistor is in the deck.
@BOOTSTRAP@
bc1  c1 0 v = v(xdut.@VBREF@) + (v(o1p) + v(o1n))/2 - v(vcm)
rc1  c1 xdut.@CMC@ 1e10 noisy=0

* Charge held on each summing node, over C1 + C2, as the input it stands for
bheldp heldp 0 v = @HELDP@
bheldn heldn 0 v = @HELDN@

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* KLU breaks .noise, so the Sparse solver is named. The noise analysis
* needs an input source, and this one drives nothing.
.options sparse
vnoise nnoise 0 dc 0 ac 1
rnoise nnoise 0 1k noisy=0

* noise power, onoise_total being the rms integrated from 1 kHz to 100 GHz,
* past every switch's corner
.control
set num_threads=1
op
noise v(heldp,heldn) vnoise dec 10 1k 100g
let total = onoise_total * onoise_total
echo "noise_sample $&total" > sample.out
rusage all
.endc

.end
