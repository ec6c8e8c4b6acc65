* nowtune extract_match: core as simulated against the schematic reference
* ---------------------------------------------------------------------------
* extract_match.sp : frequency of the core netlist against the reference
* ---------------------------------------------------------------------------
* xdut takes the extracted core that signoff supplies. xref is the schematic
* core under other subcircuit names, built by the Makefile, with the core's
* estimated wire loads on its tank nodes. Both share supplies and controls.
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.include build/spice/nowtune_ref.spice
.option num_threads=1 method=trap reltol=1e-4 klu
.include benches/common/kick.spice
ikick_ref xref.tn xref.tp dc 0 pulse(0 50m 0 20p 20p 60p 1)

xref vdd 0 ibias_ref en1 en0 vtune mode b5 b4 b3 b2 b1 b0 lo_p_ref lo_n_ref fdiv_ref vpark_ref
+ nowtune_ref
xwire_ref xref.tp xref.tn xref.ct 0 nowtune_wireload_core
ibias_ref bsup ibias_ref 50u
clo_p_ref lo_p_ref 0 100f
clo_n_ref lo_n_ref 0 100f
xcounter_ref fdiv_b_ref fdiv_ref vdd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* code 32, wide mode, Vtune 0.6 V
alterparam bank_code = 32
reset
save xdut.tp xdut.tn xref.tp xref.tn
tran 10p 30n
let vd = v(xdut.tp) - v(xdut.tn)
wrdata extracted.wrdata vd
let vd = v(xref.tp) - v(xref.tn)
wrdata schematic.wrdata vd
.endc
.end
