* nowtune count: whole circuit counting one 16-cycle window in d_cosim
* ---------------------------------------------------------------------------
* count.sp : macro and band-select logic, one short window
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
* reltol 1e-3 halves the run: the figure compares the count with the same
* run's divided frequency, so the solver's small frequency shift (383.85
* against 384.05 MHz at tt) leaves it whole (design notes, section 3).
.option num_threads=1 method=trap reltol=1e-3 klu
.include benches/common/kick.spice

* reference clock, 50 MHz with 100 ps edges
vclk  clk_ref 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrst  rst_n   0 pwl(0 0 15n 0 15.1n {vdd})
vmeas measure 0 pwl(0 0 25n 0 25.1n {vdd} 65n {vdd} 65.1n 0)
vhigh high    0 {vdd}
vlow  low     0 0

* logic in Icarus
* The bridges switch in 10 ps, so they add no delay of their own to the
* window edges. Their thresholds are equal: between two thresholds the bridge
* gives x, and Icarus then sees two rising edges for each clock edge. Vector
* order is most significant bit first.
.model to_logic   adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 10p fall_delay = 10p)
.model to_analog  dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50p t_fall = 50p)
.model bandsel    d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/cosim/count_probe.vvp"]

aconvert_in [clk_ref rst_n low measure high low low low low low low low low low low low fdiv]
+           [d_clk d_rst d_start d_measure d_short t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 d_fdiv] to_logic
alogic [d_clk d_rst d_start d_measure d_short t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 d_fdiv]
+      [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+       d_busy d_done d_hold d_error d_range d_window] bandsel
aconvert_out [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done
+             d_window]
+            [b5_s b4_s b3_s b2_s b1_s b0_s c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done window] to_analog

* band outputs to the macro through 1 kohm
rb0 b0_s b0 1k
rb1 b1_s b1 1k
rb2 b2_s b2 1k
rb3 b3_s b3 1k
rb4 b4_s b4 1k
rb5 b5_s b5 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fdiv clk_ref window done c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
tran 10p 620n
let vsup_level = v(done) * 0 + vsup
wrdata count.wrdata fdiv clk_ref window done vsup_level c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
.endc
.end
