* nowtune point length: short frequency points against long ones
* ---------------------------------------------------------------------------
* point_length.sp : band ends run for 200 ns
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4 klu
.include benches/common/kick.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam bank_code = 63
alterparam tune_v = 0.00
reset
save xdut.tp xdut.tn
tran 10p 200n
let vd = v(xdut.tp) - v(xdut.tn)
wrdata w_c63_v0.00.wrdata vd

alterparam bank_code = 0
alterparam tune_v = 1.20
reset
save xdut.tp xdut.tn
tran 10p 200n
let vd = v(xdut.tp) - v(xdut.tn)
wrdata w_c0_v1.20.wrdata vd
.endc
.end
