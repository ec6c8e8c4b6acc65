* nowtune prescaler: input swing and division at the band corners
* ---------------------------------------------------------------------------
* prescaler.sp : prescaler input swing and ratio, both enable levels
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4
.ic v(xdut.tp)=0.9 v(xdut.tn)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save lo_p lo_n fdiv

* e11 has both tail legs on; e01 the low level alone, where the swing is least
foreach enable e11 e01
  if $enable eq e01
    alter ven1 dc = 0
    alter @ven1[pulse] = [ 0 0 1n 100p 100p 1 2 ]
  end
  foreach code 0 63
    let k = 0
    foreach name vb0 vb1 vb2 vb3 vb4 vb5
      let level = vsup * (floor($code/2^k) - 2*floor($code/2^(k+1)))
      alter $name dc = $&level
      let k = k + 1
    end
    foreach vt 000 120
      let level = $vt / 100
      alter vtune dc = $&level
      tran 10p 80n
      let vlo = v(lo_p) - v(lo_n)
      let fdiv = v(fdiv)
      wrdata {$enable}_w_c{$code}_v{$vt}.wrdata vlo fdiv
    end
  end
end
.endc
.end
