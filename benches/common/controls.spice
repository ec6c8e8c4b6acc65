* ---------------------------------------------------------------------------
* controls.spice : mode, Vtune and enables
* ---------------------------------------------------------------------------
* Each control is driven through 1 kohm, as from a logic output or a loop
* filter. Benches set the sources with alter. The enables hold their level
* before the pulse delay, so a bench steps them by altering the pulse.

vmode mode_s  0 {vdd}
vtune vtune_s 0 0.6
ven0  en0_s   0 dc {vdd} pulse({vdd} {vdd} 1n 100p 100p 1 2)
ven1  en1_s   0 dc {vdd} pulse({vdd} {vdd} 1n 100p 100p 1 2)

rmode mode_s  mode  1k
rtune vtune_s vtune 1k
ren0  en0_s   en0   1k
ren1  en1_s   en1   1k
