* ---------------------------------------------------------------------------
* macro.spice : nowtune with its supplies, bias and loads
* ---------------------------------------------------------------------------
.include spice/nowtune.spice
.include spice/coil.spice
.include spice/wireload_core.spice
.include spice/wireload_chain.spice

.csparam vsup = {vdd}

* supplies
* The bias reference has its own supply so that i(vdd) holds only the macro.
vdd      vdd  0 {vdd}
vbias    bsup 0 {vdd}
ibias    bsup ibias 50u

xdut vdd 0 ibias en1 en0 vtune mode b5 b4 b3 b2 b1 b0 lo_p lo_n fdiv vpark nowtune

* user load on the buffer outputs
clo_p lo_p 0 100f
clo_n lo_n 0 100f

* counter input, a kit inverter as the first gate of the logic
xcounter_in fdiv_b fdiv vdd 0 sg13g2_inv_1

* divider start state
* A noiseless run of a symmetric divider can sit at its metastable point, so
* the first stage starts from one side. Mismatch samples do not need this.
.ic v(xdut.xdiv.s1p)=1.2 v(xdut.xdiv.s1n)=0.8
