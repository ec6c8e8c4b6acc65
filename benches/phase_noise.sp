* nowtune phase_noise: estimate at 1 MHz from .noise and the settled swing
* ---------------------------------------------------------------------------
* phase_noise.sp : tank noise current and swing at code 32
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis. The noise current across the tank
* is taken by .noise at the balanced operating point and converted to phase
* noise with the settled swing, so the figure is an estimate.
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4
.include benches/common/kick.spice

* probe source for input-referred noise; it carries no current in transient
iprobe xdut.tp xdut.tn dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* code 32, wide mode, Vtune 0.6 V
alterparam bank_code = 32
reset
save xdut.tp xdut.tn
tran 10p 30n
let vd = v(xdut.tp) - v(xdut.tn)
wrdata swing.wrdata vd

* The transient's save list would leave .noise with nothing to write, so the
* circuit is reset first. The code stays set.
reset
noise v(xdut.tp, xdut.tn) iprobe lin 41 1.3g 1.9g
setplot noise1
let density = inoise_spectrum
wrdata noise.wrdata density
.endc
.end
