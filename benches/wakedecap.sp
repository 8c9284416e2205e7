yamrefpipe wakedecap: wake with the reference decoupling started at a set level
* ============================================================================
* wakedecap.sp   wake from decoupling at 0 V or at VDDA
* ============================================================================

* A long power-down can leave the decoupling capacitors anywhere between
* the rails. Every reference output starts at decap times vdd here.
.param decap=0

.ic v(xadc.refp1)={decap*vdd} v(xadc.refn1)={decap*vdd} v(xadc.vcm1)={decap*vdd}
.ic v(xadc.refp2)={decap*vdd} v(xadc.refn2)={decap*vdd} v(xadc.vcm2)={decap*vdd}
.ic v(xadc.refp3)={decap*vdd} v(xadc.refn3)={decap*vdd} v(xadc.vcm3)={decap*vdd}

.include wakeup.sp
