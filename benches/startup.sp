* nowtune startup: enable to 90 % swing from a noise-sized disturbance
* ---------------------------------------------------------------------------
* startup.sp : start-up at both enable levels, codes 0 and 63
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4

* The disturbance is a seeded random current across the tank. Its standard
* deviation is set below from the tank's own noise density, taken by .noise
* with the macro off, so start-up is not hurried by a large kick.
.param noise_sigma = 1n
inoise xdut.tp xdut.tn dc 0 ac 1 trrandom(2 10p 0 {noise_sigma} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tank noise at the band centre with the macro off
alter ven0 dc = 0
alter ven1 dc = 0
noise v(xdut.tp, xdut.tn) inoise lin 1 1.6g 1.6g
setplot noise1
* one point gives a scalar, which ngspice refuses to index
let density = mean(inoise_spectrum)
let sigma = density * sqrt(1 / (2 * 10p))
let density_pa = density * 1e12
echo "noise_density_pa_rthz = $&density_pa"
set sigma_value = "$&sigma"
setplot const
alterparam noise_sigma = $sigma_value

* Each case starts from reset, which applies the disturbance's size and clears
* the last run's state and every alter and save. The loop runs on the number
* of tail legs: ngspice reads a bare word in an if as a vector name.
foreach legs 1 2
  if $legs = 2
    set enable = e11
  else
    set enable = e01
  end
  foreach code 0 63
    reset
    save xdut.tp xdut.tn
    alter @ven0[pulse] = [ 0 $&vsup 5n 100p 100p 1 2 ]
    if $legs = 2
      alter @ven1[pulse] = [ 0 $&vsup 5n 100p 100p 1 2 ]
    else
      alter @ven1[pulse] = [ 0 0 5n 100p 100p 1 2 ]
    end
    let k = 0
    foreach name vb0 vb1 vb2 vb3 vb4 vb5
      let level = vsup * (floor($code/2^k) - 2*floor($code/2^(k+1)))
      alter $name dc = $&level
      let k = k + 1
    end
    tran 10p 250n
    let vd = v(xdut.tp) - v(xdut.tn)
    wrdata {$enable}_c{$code}.wrdata vd
  end
end
.endc
.end
