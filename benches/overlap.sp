* nowtune overlap: wide-mode spans of codes 15/16, 31/32 and 47/48
* ---------------------------------------------------------------------------
* overlap.sp : adjacent-code overlap at the major carries
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
* Steps of 20 ps and reltol 1e-3 halve the run. The trapezoidal rule reads
* the tank low by about (w h)^2 / 12, 0.28 % at 1.68 GHz, the same for both
* codes of a pair, so the overlap moves by under 0.1 points (design notes,
* section 3).
.option num_threads=1 method=trap reltol=1e-3 klu
.include benches/common/kick.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* span ends of each code
foreach code 15 16 31 32 47 48
  alterparam bank_code = $code
  foreach vt 0.00 1.20
    alterparam tune_v = $vt
    reset
    save xdut.tp xdut.tn
    tran 20p 30n
    let vd = v(xdut.tp) - v(xdut.tn)
    wrdata w_c{$code}_v{$vt}.wrdata vd
  end
end
.endc
.end
