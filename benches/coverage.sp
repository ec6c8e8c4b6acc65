* nowtune coverage: codes 0 and 63 at the ends and middle of Vtune
* ---------------------------------------------------------------------------
* coverage.sp : band edges of the union of all codes
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4
.include benches/common/kick.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each point starts from reset, which clears the last run's state and every
* alter and save, so the operating point is found afresh from the deck. After
* a transient, ngspice's next operating point could start from its last state
* and settle on a solution with volts across the coil.
foreach code 0 63
  foreach vt 000 060 120
    reset
    save xdut.tp xdut.tn
    let k = 0
    foreach name vb0 vb1 vb2 vb3 vb4 vb5
      let level = vsup * (floor($code/2^k) - 2*floor($code/2^(k+1)))
      alter $name dc = $&level
      let k = k + 1
    end
    let level = $vt / 100
    alter vtune dc = $&level
    tran 10p 50n
    let vd = v(xdut.tp) - v(xdut.tn)
    wrdata w_c{$code}_v{$vt}.wrdata vd
  end
end
.endc
.end
