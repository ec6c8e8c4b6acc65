* nowtune codestep: frequency of the first window after a code step
* ---------------------------------------------------------------------------
* codestep.sp : bank code 32 to 16 against code 16 held
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.option num_threads=1 method=trap reltol=1e-4 klu
.include benches/common/kick.spice

* The search's wait after a code step, in 20 ns reference cycles; it must
* equal SETTLE_CODE of the band-select logic.
.param settle_code   = 28
.param ref_period_ns = 20
.param window_ns     = 40

* The step comes 40 ns after the operating point and the start charge, where
* the tank swings as after the start wait, because the line reference
* moves by under 10 mV once it swings (make codestep-sequence shows the two
* sequences agree).
.param step_ns = 40
.param stop_ns = {step_ns + settle_code * ref_period_ns + window_ns}

vstep_ns   step_ns_v   0 {step_ns}
rstep_ns   step_ns_v   0 1meg
vwait      wait_v      0 {settle_code}
rwait      wait_v      0 1meg

* code 32 until the step and 16 after it (stepped = 1), or 16 throughout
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

.csparam stop_time = {stop_ns * 1n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* code 16 held
alterparam stepped = 0
reset
save xdut.tp xdut.tn
tran 10p $&stop_time
let vd = v(xdut.tp) - v(xdut.tn)
wrdata held.wrdata vd

* code 32 stepped to 16
alterparam stepped = 1
reset
save xdut.tp xdut.tn step_ns_v wait_v
tran 10p $&stop_time
let vd = v(xdut.tp) - v(xdut.tn)
let step_ns = v(step_ns_v)
let wait_cycles = v(wait_v)
wrdata step.wrdata vd step_ns wait_cycles
.endc
.end
