* ---------------------------------------------------------------------------
* wireload_chain.spice : estimated wire loads outside the drawn core
* ---------------------------------------------------------------------------
* The buffer and prescaler are never drawn, so these loads stay in every run,
* with the core schematic or extracted. Estimates take 0.1 fF/um for a
* minimum-width Metal3 run over substrate, doubled where a net runs beside
* its differential partner.

.subckt nowtune_wireload_chain tp tn lo_p lo_n fdiv vss

* core edge to buffer input, 40 um
Cwire_tp   tp   vss 8f
Cwire_tn   tn   vss 8f

* buffer output to prescaler input and macro pins, 50 um
Cwire_lo_p lo_p vss 10f
Cwire_lo_n lo_n vss 10f

* prescaler output to band-select counter, 150 um
Cwire_fdiv fdiv vss 15f

.ends nowtune_wireload_chain
