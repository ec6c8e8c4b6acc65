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
let level = -i(vct)
set level_01 = "$&level"
let tail_01_ma = level * 1e3
echo "tail_01_ma = $&tail_01_ma"
let sink = -i(vvar)
set var_01 = "$&sink"
alterparam en1_dc = 1
reset
op
let level = -i(vct)
set level_11 = "$&level"
let tail_11_ma = level * 1e3
echo "tail_11_ma = $&tail_11_ma"
alterparam en0_dc = 0
alterparam en1_dc = 0
reset
destroy all

* off, 01 at 0.1 us, 11 at 20 us, 01 at 40 us
save vct#branch vvar#branch xdut.gate_tail xdut.bypass
tran 1n 60u 0 1n
let tail = -vct#branch
let var = -vvar#branch
wrdata tail_step.wrdata tail var v(xdut.gate_tail) v(xdut.bypass)

* each step: error at 200 ns and the worst error from 1 us to the next step,
* against the operating point of the new state
let dev_on = 100 * abs(tail / $level_01 - 1)
let dev_up = 100 * abs(tail / $level_11 - 1)
meas tran on_200ns_pct find dev_on at=0.3u
meas tran on_after_1us_pct max dev_on from=1.1u to=19.9u
meas tran up_200ns_pct find dev_up at=20.2u
meas tran up_after_1us_pct max dev_up from=21u to=39.9u
meas tran down_200ns_pct find dev_on at=40.2u
meas tran down_after_1us_pct max dev_on from=41u to=59.9u

* varactor sink at the end of the start wait against its settled level
let dev_var = 100 * abs(var / $var_01 - 1)
meas tran ivar_wait_pct find dev_var at=2.66u
.endc
.end
