* nowtune point length: a CI frequency point against a settled one
* ---------------------------------------------------------------------------
* point_length.sp : one point run for 200 ns
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4 klu
.include benches/common/kick.spice

* The point is the run's parameters, so that every point runs in parallel.
.csparam case_code = {code}
.csparam case_wide = {wide}
.csparam case_tune = {tune}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set code_value = "$&case_code"
set wide_value = "$&case_wide"
alterparam bank_code = $code_value
alterparam wide = $wide_value
alterparam tune_v = $&case_tune
set mode = n
if $wide_value = 1
  set mode = w
end
let tune_cents = floor(case_tune * 100 + 0.5)
set tune_label = "$&tune_cents"

reset
save xdut.tp xdut.tn
tran 10p 200n
let vd = v(xdut.tp) - v(xdut.tn)
wrdata {$mode}_c{$code_value}_t{$tune_label}.wrdata vd
.endc
.end
