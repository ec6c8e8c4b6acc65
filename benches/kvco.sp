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

* gain at code 32, both modes
* ngspice reads a bare word in an if as a vector name, so the loop runs on
* the wide flag and sets the file label from it.
alterparam bank_code = 32
foreach wide 1 0
  alterparam wide = $wide
  set mode = n
  if $wide = 1
    set mode = w
  end
  foreach vt 0.55 0.65
    alterparam tune_v = $vt
    reset
    save xdut.tp xdut.tn
    tran 10p 30n
    let vd = v(xdut.tp) - v(xdut.tn)
    wrdata {$mode}_c32_v{$vt}.wrdata vd
  end
end

* wide-mode curve at three codes
alterparam wide = 1
foreach code 0 32 63
  alterparam bank_code = $code
  foreach vt 0.00 0.40 0.60 0.80 1.20
    alterparam tune_v = $vt
    reset
    save xdut.tp xdut.tn
    tran 10p 30n
    let vd = v(xdut.tp) - v(xdut.tn)
    wrdata w_c{$code}_v{$vt}.wrdata vd
  end
end
.endc
.end
