tail_step: tail and sink currents across enable steps of the pair's bias
* ---------------------------------------------------------------------------
* tail_step.sp : tail current through enable steps, pair leaf
* ---------------------------------------------------------------------------
* The tank is held at a settled centre-tap level with no swing, so the tail's
* current is the current of vct. The pair's drains sit at vdd and carry
* nothing. Each step is judged against the operating point of its own enable
* state, which is the level that the tail gate's filter settles to.

* supplies and bias
vsupply vdd 0 {vdd}
vbsup   bsup 0 {vdd}
ibias   bsup ibias 50u

* tank and sink loads
.param ct_v = 0.6
vct   ct   0 {ct_v}
vtank tank 0 {vdd}
vbuf  ibuf 0 0.8
vdiv  idiv 0 0.8
vvar  ivar 0 0.8
vref  iref 0 0.8

* enables through 1 kohm: off, 01 at 0.1 us, 11 at 20 us, 01 at 40 us; the
* operating points of the held states set en0_dc and en1_dc to 1
.param t_on = 0.1u t_up = 20u t_down = 40u
.param en0_dc = 0 en1_dc = 0
ven0 en0_s 0 pwl(0 {en0_dc * vdd} {t_on} {en0_dc * vdd} {t_on + 100p} {vdd})
ven1 en1_s 0 pwl(0 {en1_dc * vdd} {t_up} {en1_dc * vdd} {t_up + 100p} {vdd} {t_down} {vdd} {t_down + 100p} 0)
ren0 en0_s en0 1k
ren1 en1_s en1 1k

xdut vdd 0 tank tank ct ibias en1 en0 ibuf idiv ivar iref nowtune_pair

.option method=gear reltol=1e-4 num_threads=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled levels of each enable state from the operating point
alterparam en0_dc = 1
reset
op
let tail = -i(vct)
let buf = -i(vbuf)
let var = -i(vvar)
let gate = v(xdut.gate_tail)
let diode = v(ibias)
print tail buf var gate diode > op_01.txt
alterparam en1_dc = 1
reset
op
let tail = -i(vct)
let buf = -i(vbuf)
let var = -i(vvar)
let gate = v(xdut.gate_tail)
let diode = v(ibias)
print tail buf var gate diode > op_11.txt
alterparam en0_dc = 0
alterparam en1_dc = 0
reset
op
let tail = -i(vct)
let idd = -i(vsupply)
let gate = v(xdut.gate_tail)
let diode = v(ibias)
print tail idd gate diode > op_00.txt
destroy all
reset

save vct#branch vbuf#branch vdiv#branch vvar#branch vref#branch xdut.gate_tail xdut.bypass ibias
tran 1n 60u 0 1n
let tail = -vct#branch
let buf = -vbuf#branch
let var = -vvar#branch
wrdata tail_step.wrdata tail buf var v(xdut.gate_tail) v(xdut.bypass)
.endc
.end
