* nowtune kvco: gain in both modes at code 32, slope over Vtune
* ---------------------------------------------------------------------------
* kvco.sp : tuning gain, mode ratio and slope sign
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
save xdut.tp xdut.tn

* mode w is wide (mode pin high), n is narrow
foreach mode w n
  if $mode eq n
    alter vmode dc = 0
  else
    alter vmode dc = $&vsup
  end
  foreach code 32 0 63
    if $mode eq n
      if $code ne 32
        continue
      end
    end
    let k = 0
    foreach name vb0 vb1 vb2 vb3 vb4 vb5
      let level = vsup * (floor($code/2^k) - 2*floor($code/2^(k+1)))
      alter $name dc = $&level
      let k = k + 1
    end
    if $code eq 32
      set points = ( 055 065 000 040 060 080 120 )
    else
      set points = ( 000 040 060 080 120 )
    end
    if $mode eq n
      set points = ( 055 065 )
    end
    foreach vt $points
      let level = $vt / 100
      alter vtune dc = $&level
      tran 10p 50n
      let vd = v(xdut.tp) - v(xdut.tn)
      wrdata {$mode}_c{$code}_v{$vt}.wrdata vd
    end
  end
end
.endc
.end
