* nowtune kvco: gain in both modes at code 32, slope over Vtune
* ---------------------------------------------------------------------------
* kvco.sp : tuning gain, mode ratio and slope sign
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

* mode w is wide (mode pin high), n is narrow. The loop runs on a number:
* ngspice reads a bare word in an if as a vector name. 0.55 and 0.65 V give the
* gain at code 32 in both modes; the rest are the wide-mode curve at every code.
foreach wide 1 0
  if $wide = 0
    set mode = n
  else
    set mode = w
  end
  foreach code 32 0 63
    foreach vt 055 065 000 040 060 080 120
      let middle = ($vt = 55) | ($vt = 65)
      let keep = 1
      if $code ne 32
        let keep = not middle
      end
      if $wide = 0
        let keep = keep & middle
      end
      if keep
        reset
        save xdut.tp xdut.tn
        let level = vsup * $wide
        alter vmode dc = $&level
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
        wrdata {$mode}_c{$code}_v{$vt}.wrdata vd
      end
    end
  end
end
.endc
.end
