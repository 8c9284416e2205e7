yamrefpipe model: stage-1 sampling of a -1 dBFS sine
* ============================================================================
* sine.sp   stage-1 sampling network on a 0.94 MHz sine
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/ibias_source.sp

.param period=200n
.csparam period = {period}
.csparam half = {vdd/2}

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

* ----------------------------------------------------------------------------
* References and idle controls
* ----------------------------------------------------------------------------

vrefp refpd 0 1.2
rrefp refpd refp 10
vrefn refnd 0 0.6
rrefn refnd refn 10
vcm   cmd   0 0.9
rcm   cmd   vcm  10
vlow  low 0 0

* ----------------------------------------------------------------------------
* Sine through 50 ohm a side, and the decisions the sub-ADC would make
* ----------------------------------------------------------------------------

@STIMULUS@

* ----------------------------------------------------------------------------
* Stage 1 and its load
* ----------------------------------------------------------------------------

xdut inp inn o1p o1n o1p o1n refp refn vcm dp dz dn low low low low
+ phi1 phi1b phi1e phi1eb phi2 phi2b bota1 pd vdda 0 mdac1

* Stage 2's sampling capacitors, C1 + C2 a side from the capacitor deck, in
* place of the cell. The held input does not depend on them.
cload1p o1p 0 @LOAD@
cload1n o1n 0 @LOAD@

* Bench-only 10 Gohm paths give the floating summing and CMFB control nodes
* an operating point at the start. None carries more than 0.1 nA.
rdcp  xdut.sump  vcm 1e10
rdcn  xdut.sumn  vcm 1e10
rdcc  xdut.@CMC@ xdut.@VBREF@ 1e10

* Charge held on each summing node, over C1 + C2, as the input it stands
* for. It is the capacitor-weighted bottom plates less the summing node,
* which is weighted by all the capacitance on it. Once the top plates open,
* it stays fixed while the bottom plates still track.
bheldp heldp 0 v = @HELDP@
bheldn heldn 0 v = @HELDN@

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* At the default reltol of 1e-3 the samples moved by up to 0.2 mV against
* 1e-4, nearly all of it a common delay. The residue of a fitted sine grew
* from 2 to 14 uV rms, far under the distortion of interest, and the run
* took half the time.
.options klu reltol=1e-3 trtol=20
.tran 0.1n @STOP@ 0 2n
.save v(inpd) v(innd) v(heldp) v(heldn) v(phi1e)

* Each sample is read where phi1e falls through mid-supply, the instant the
* top plates open.
.control
set num_threads=1
run
let vin = v(inpd) - v(innd)
let held = v(heldp) - v(heldn)
echo "conversions @CONVERSIONS@" > sine.out
let k = @FIRST@
while k < @CONVERSIONS@
  let from = 10n + k*period + 50n
  meas tran ts when v(phi1e)=half fall=1 td=$&from
  meas tran vi find vin at=$&ts
  meas tran vs find held at=$&ts
  echo "sample_$&k $&vi $&vs" >> sine.out
  let k = k + 1
end
rusage all
.endc

.end
