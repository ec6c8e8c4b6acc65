* nowtune handover: narrow-mode Vtune that holds a wide-mode lock
* ---------------------------------------------------------------------------
* handover.sp : wide locks at 0.4 and 0.8 V against the narrow curve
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

foreach code 0 63
  alterparam bank_code = $code

  * wide-mode locks at the edges of the search's aim
  alterparam wide = 1
  foreach vt 0.40 0.80
    alterparam tune_v = $vt
    reset
    save xdut.tp xdut.tn
    tran 10p 30n
    let vd = v(xdut.tp) - v(xdut.tn)
    wrdata w_c{$code}_v{$vt}.wrdata vd
  end

  * narrow-mode curve over the whole Vtune range
  alterparam wide = 0
  foreach vt 0.00 0.30 0.60 0.90 1.20
    alterparam tune_v = $vt
    reset
    save xdut.tp xdut.tn
    tran 10p 30n
    let vd = v(xdut.tp) - v(xdut.tn)
    wrdata n_c{$code}_v{$vt}.wrdata vd
  end
end
.endc
.end
