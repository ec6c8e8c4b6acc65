* nowtune backcalc: frequency of five codes at mid Vtune
* ---------------------------------------------------------------------------
* backcalc.sp : points for the fit of 1/f^2 against code
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4 klu
.include benches/common/kick.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam tune_v = 0.6
foreach code 0 16 32 48 63
  alterparam bank_code = $code
  reset
  save xdut.tp xdut.tn
  tran 10p 30n
  let vd = v(xdut.tp) - v(xdut.tn)
  wrdata w_c{$code}_v0.60.wrdata vd
end
.endc
.end
