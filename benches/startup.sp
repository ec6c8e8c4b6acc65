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
let density = inoise_spectrum[0]
let sigma = density * sqrt(1 / (2 * 10p))
echo "noise_density_pa_rthz = $&density"
setplot const
alterparam noise_sigma = $&sigma
reset
save xdut.tp xdut.tn

foreach enable e01 e11
  alter @ven0[pulse] = [ 0 $&vsup 5n 100p 100p 1 2 ]
  if $enable eq e11
    alter @ven1[pulse] = [ 0 $&vsup 5n 100p 100p 1 2 ]
  else
    alter @ven1[pulse] = [ 0 0 5n 100p 100p 1 2 ]
  end
  foreach code 0 63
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
