* nowtune coverage: lowest and highest frequency of the union of all codes
* ---------------------------------------------------------------------------
* coverage.sp : band edges of the union of all codes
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

* band edges
* f falls as Vtune rises at every code and corner (row slope_sign of the kvco
* bench), so the band ends are code 63 at 1.2 V and code 0 at 0 V.
alterparam bank_code = 63
alterparam tune_v = 1.20
reset
save xdut.tp xdut.tn
tran 10p 30n
let vd = v(xdut.tp) - v(xdut.tn)
wrdata w_c63_v1.20.wrdata vd

alterparam bank_code = 0
alterparam tune_v = 0.00
reset
save xdut.tp xdut.tn
tran 10p 30n
let vd = v(xdut.tp) - v(xdut.tn)
wrdata w_c0_v0.00.wrdata vd

* code 32 at the hold level in both modes, for the supply pushing that
* make check prints from the runs at 1.14 and 1.26 V
alterparam bank_code = 32
alterparam tune_v = 0.60
foreach wide 1 0
  alterparam wide = $wide
  set mode = n
  if $wide = 1
    set mode = w
  end
  reset
  save xdut.tp xdut.tn
  tran 10p 30n
  let vd = v(xdut.tp) - v(xdut.tn)
  wrdata {$mode}_c32_v0.60.wrdata vd
end
.endc
.end
