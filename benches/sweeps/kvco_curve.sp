* nowtune kvco curve: f against Vtune in one mode at one code
* ---------------------------------------------------------------------------
* kvco_curve.sp : Vtune 0 to 1.2 V in 0.1 V steps
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4 klu
.include benches/common/kick.spice

.param code = 32 wide_flag = 1
.csparam case_code = {code}
.csparam case_wide = {wide_flag}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set code = "$&case_code"
set wide_value = "$&case_wide"
alterparam bank_code = $code
alterparam wide = $wide_value
set mode = n
if case_wide > 0.5
  set mode = w
end

foreach vt 0.00 0.10 0.20 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20
  alterparam tune_v = $vt
  reset
  save xdut.tp xdut.tn
  tran 10p 30n
  let vd = v(xdut.tp) - v(xdut.tn)
  wrdata {$mode}_c{$code}_v{$vt}.wrdata vd
end
echo "code_run = $code"
.endc
.end
