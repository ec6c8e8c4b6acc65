* nowtune codestep sequence: the search's code step after the start wait
* ---------------------------------------------------------------------------
* codestep_sequence.sp : enable, start wait, code 32 to 16, held code 16
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.option num_threads=1 method=trap reltol=1e-4 klu
.include benches/common/kick.spice

* Enable at 5 ns from the off state, the start charge once the tail is on,
* the code step after the logic's start wait (128 reference cycles), then
* 28 cycles of wait and one 40 ns window.
.param enable_at  = 5
.param kick_at    = 85
.param start_wait = 2560
.param step_ns    = {enable_at + start_wait}
.param stop_ns    = {step_ns + 28 * 20 + 40}

ikick_start xdut.tn xdut.tp dc 0 pulse(0 50m {kick_at * 1n} 20p 20p 60p 1)

vstep_ns step_ns_v 0 {step_ns}
rstep_ns step_ns_v 0 1meg

.param stepped = 1
.param t_step  = {step_ns * 1n}
vb5 b5_s 0 pwl(0 {stepped * vdd} {t_step} {stepped * vdd} {t_step + 100p} 0)
vb4 b4_s 0 pwl(0 {(1 - stepped) * vdd} {t_step} {(1 - stepped) * vdd} {t_step + 100p} {vdd})
vb3 b3_s 0 0
vb2 b2_s 0 0
vb1 b1_s 0 0
vb0 b0_s 0 0
rb5 b5_s b5 1k
rb4 b4_s b4 1k
rb3 b3_s b3 1k
rb2 b2_s b2 1k
rb1 b1_s b1 1k
rb0 b0_s b0 1k

.param run = 1
.csparam case_run  = {run}
.csparam enable_time = {enable_at}
.csparam stop_time = {stop_ns * 1n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run 1 is code 32 stepped to 16, run 0 code 16 held; each is a run of its
* own so that the two go in parallel
alterparam kick_ma = 0
alterparam enable_ns = $&enable_time
alterparam stepped = $&case_run
reset
save xdut.tp xdut.tn step_ns_v xdut.xcore.xbank_ref
tran 10p $&stop_time
let vd = v(xdut.tp) - v(xdut.tn)
let step_ns = v(step_ns_v)
let ref = v(xdut.xcore.xbank_ref)
if case_run > 0.5
  wrdata step.wrdata vd step_ns ref
else
  wrdata held.wrdata vd step_ns ref
end
.endc
.end
