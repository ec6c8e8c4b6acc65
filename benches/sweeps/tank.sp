* nowtune tank sweep: tuning ends and middle of eight codes
* ---------------------------------------------------------------------------
* tank.sp : f against Vtune for codes 8*group to 8*group+7
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4 klu
.include benches/common/kick.spice

.param group = 0
.csparam group_index = {group}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let offset = 0
while offset < 8
  let code = 8 * group_index + offset
  set code = "$&code"
  alterparam bank_code = $code
  foreach vt 0.00 0.60 1.20
    alterparam tune_v = $vt
    reset
    save xdut.tp xdut.tn
    tran 10p 30n
    let vd = v(xdut.tp) - v(xdut.tn)
    wrdata w_c{$code}_v{$vt}.wrdata vd
  end
  let offset = offset + 1
end
echo "codes_run = $&offset"
.endc
.end
