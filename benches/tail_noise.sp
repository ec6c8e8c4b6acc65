tail_noise: current noise of the tail and the varactor sink, pair leaf
* ---------------------------------------------------------------------------
* tail_noise.sp : tail current noise at 1 MHz, pair leaf
* ---------------------------------------------------------------------------
* The tank is held at its centre-tap level, and ibias reaches the leaf through
* a kit PMOS mirror, as in the phase-noise bench. The currents are read
* through noiseless current-controlled sources, so no sense resistor adds
* noise of its own.

* supplies and bias
vsupply vdd 0 {vdd}
vbsup   bsup 0 {vdd}
imirror mirror 0 50u
xmref   mirror mirror bsup bsup sg13_lv_pmos w=8u l=2u ng=2
xmout   ibias  mirror bsup bsup sg13_lv_pmos w=8u l=2u ng=2

* tank and sink loads
.param ct_v = 0.6
vct   ct   0 {ct_v} ac 1
vtank tank 0 {vdd}
vbuf  ibuf 0 0.8
vdiv  idiv 0 0.8
vvar  ivar 0 0.8
vref  iref 0 0.8

* en = 11, or 01 with legs = 1
.param legs = 2
ven0 en0 0 {vdd}
ven1 en1 0 {vdd * (legs - 1)}

xdut vdd 0 tank tank ct ibias en1 en0 ibuf idiv ivar iref nowtune_pair

* currents as volts, 1 V a A
htail tail_a 0 vct 1
hvar  var_a  0 vvar 1

.option num_threads=1 reltol=1e-4

.control
set num_threads=1
op
let tail_ma = -i(vct) * 1e3
echo "tail_ma = $&tail_ma"
noise v(tail_a) vct lin 1 1meg 1meg
setplot noise1
let tail_pa = mean(onoise_spectrum) * 1e12
echo "tail_noise_pa_rthz = $&tail_pa"
setplot const
noise v(var_a) vct lin 1 1meg 1meg
setplot noise2
let var_pa = mean(onoise_spectrum) * 1e12
echo "ivar_noise_pa_rthz = $&var_pa"
.endc
.end
