* ---------------------------------------------------------------------------
* controls.spice : mode, Vtune and enables
* ---------------------------------------------------------------------------
* Each control is driven through 1 kohm, as from a logic output or a loop
* filter. Benches set the parameters with alterparam followed by reset:
* tune_v in volts, wide 1 or 0, tail_legs 1 (en = 01) or 2 (en = 11), and
* enable_ns, the time at which the enables rise from 0 (0 holds them on from
* the operating point).
*
* Each point needs its reset even where no parameter changed. After a
* transient, ngspice's next operating point can start from the last state and
* settle on a solution with volts across the coil.

.param tune_v    = 0.6
.param wide      = 1
.param tail_legs = 2
.param enable_ns = 0

vmode mode_s  0 {vdd * wide}
vtune vtune_s 0 {tune_v}
ven0  en0_s   0 pulse({enable_ns > 0 ? 0 : vdd} {vdd} {max(enable_ns, 1) * 1n} 100p 100p 1 2)
ven1  en1_s   0 pulse({enable_ns > 0 ? 0 : vdd * (tail_legs - 1)} {vdd * (tail_legs - 1)}
+                     {max(enable_ns, 1) * 1n} 100p 100p 1 2)

rmode mode_s  mode  1k
rtune vtune_s vtune 1k
ren0  en0_s   en0   1k
ren1  en1_s   en1   1k
