* nowtune codestep: frequency of the first window after a code step
* ---------------------------------------------------------------------------
* codestep.sp : bank code 32 to 16, as the search's second step
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.option num_threads=1 method=trap reltol=1e-4 klu
.include benches/common/kick.spice

* The search's wait after a code step, in 20 ns reference cycles; it must
* equal SETTLE_CODE of the band-select logic.
.param settle_code   = 28
.param ref_period_ns = 20

* the window's start in ns, written beside the waveform for the measurement
vwindow window_at 0 {step_at + settle_code * ref_period_ns}
rwindow window_at 0 1meg

* code 32 until the step, 16 after it; bits 3 to 0 stay low. A step at 0
* holds code 16 from the operating point.
.param step_at = 0
.param t_step  = {max(step_at, 1) * 1n}
vb5 b5_s 0 pwl(0 {step_at > 0 ? vdd : 0} {t_step} {step_at > 0 ? vdd : 0} {t_step + 100p} 0)
vb4 b4_s 0 pwl(0 {step_at > 0 ? 0 : vdd} {t_step} {step_at > 0 ? 0 : vdd} {t_step + 100p} {vdd})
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* code 32, stepped to 16, then the search's wait and one window. The run
* goes on to 960 ns, where the off lines and the line reference have
* settled, and its last 40 ns give the settled frequency: a point started
* from the operating point at code 16 reads 2.6 counts high after 30 ns,
* because the reference sags from 0.73 to 0.65 V over 700 ns once the tank
* swings.
alterparam step_at = 20
reset
save xdut.tp xdut.tn window_at
tran 10p 960n
let vd = v(xdut.tp) - v(xdut.tn)
let window_ns = v(window_at)
wrdata step.wrdata vd window_ns
.endc
.end
