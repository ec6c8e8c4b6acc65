* nowtune startup: enable to 90 % swing from a noise-sized disturbance
* ---------------------------------------------------------------------------
* startup.sp : start-up of one enable level at one code
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
* The default solver, because ngspice runs no .noise on KLU
.option num_threads=1 method=trap reltol=1e-4

.csparam case_legs = {legs}
.csparam case_code = {code}

* The disturbance is a seeded random current across the tank, held for
* 100 ps per value. Each step is a breakpoint, so a finer source costs run
* time without adding anything in the tank's band. Its standard deviation is
* set below from the tank's own noise density, taken by .noise with the macro
* off, so start-up is not hurried by a large kick.
.param noise_sigma = 1n
inoise xdut.tp xdut.tn dc 0 ac 1 trrandom(2 100p 0 {noise_sigma} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set legs_value = "$&case_legs"
set code_value = "$&case_code"
alterparam tail_legs = $legs_value
alterparam bank_code = $code_value
alterparam enable_ns = 5
reset

* tank noise at the band centre with the macro off
* A one-point .noise gives a scalar, which ngspice refuses to index, so the
* mean of the point is taken.
noise v(xdut.tp, xdut.tn) inoise lin 1 1.6g 1.6g
setplot noise1
let density = mean(inoise_spectrum)
let sigma = density * sqrt(1 / (2 * 100p))
let density_pa = density * 1e12
echo "noise_density_pa_rthz = $&density_pa"
set sigma_value = "$&sigma"
setplot const

* off to on at 5 ns
alterparam noise_sigma = $sigma_value
reset
save xdut.tp xdut.tn
tran 10p 200n
let vd = v(xdut.tp) - v(xdut.tn)
wrdata startup.wrdata vd
.endc
.end
