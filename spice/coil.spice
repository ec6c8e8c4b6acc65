* ---------------------------------------------------------------------------
* coil.spice : lumped model of the off-core tank coil
* ---------------------------------------------------------------------------
* The coil sits outside the drawn core and is never extracted, so it stays an
* ideal-element model of 2.0 nH differential with Q = 22 at 1.6 GHz.

.subckt nowtune_coil tp tn ct vss

* halves, aiding for a differential current
Rhalf_p tp   coil_p 0.457
Lhalf_p coil_p ct   0.625n
Lhalf_n ct   coil_n 0.625n
Rhalf_n coil_n tn   0.457
Kcoil   Lhalf_p Lhalf_n 0.6

* terminal capacitance to substrate
Cterm_p tp vss 50f
Cterm_n tn vss 50f

.ends nowtune_coil
