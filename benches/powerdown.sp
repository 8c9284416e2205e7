yamrefpipe powerdown: supply and bias-source current in power-down
* ============================================================================
* powerdown.sp   whole converter held in power-down, clock running
* ============================================================================

.include ../top/adc_core.sp
.include trimdrive.sp
.include ibias_source.sp
.include converter.sp

.param period=200n trim1=64 trim2=64

* ----------------------------------------------------------------------------
* Power-down held, input at mid-scale
* ----------------------------------------------------------------------------

vpd   pdd   0 {vdd}
vpdb  pdbd  0 0
vload loadd 0 0
vinp  inpd  0 0.9
vinn  innd  0 0.9

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Currents are taken from a transient with the clock running, because a
* failed operating point would fall back to a transient one unseen.
.option klu
.tran 0.25n 2u 0 2n
.save v(vdda) v(ibias) i(vvdda) i(vsource)

.control
* d_cosim opens ctrl.vvp only when the run starts, so it is built here into
* the run folder. A missing image hangs the run instead of failing it, so a
* failed build stops ngspice.
set built = `iverilog -g2012 -o ctrl.vvp -s yamrefpipe_ctrl_loop $ROOT/rtl/yamrefpipe_ctrl.sv $ROOT/benches/ctrl_loop.sv 2>ctrl_build.log && echo yes || echo no`
if $built eq no
  echo "the controller did not build, see ctrl_build.log"
  quit 1
end

* ngspice lowers trtol to 1 in a deck with XSPICE devices. The run keeps
* the default of 7, as the other whole-converter decks do.
set xtrtol=7

run
* analysis and expansion times stay in the log
rusage all
meas tran ivdda   avg i(vvdda)   from=1u to=2u
meas tran isource avg i(vsource) from=1u to=2u
meas tran vddmean avg v(vdda)    from=1u to=2u
meas tran pinmax  max v(ibias)   from=0  to=2u
meas tran pinmin  min v(ibias)   from=0  to=2u
echo "ivdda $&ivdda" > supply.txt
echo "isource $&isource" >> supply.txt
echo "vdd $&vddmean" >> supply.txt
echo "pinmax $&pinmax" >> supply.txt
echo "pinmin $&pinmin" >> supply.txt
.endc

.end
