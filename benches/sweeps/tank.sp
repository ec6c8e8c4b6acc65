* nowtune tank sweep: tuning ends and middle of eight codes
* ---------------------------------------------------------------------------
* tank.sp : f against Vtune for codes 8*group to 8*group+7
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4
.include benches/common/kick.spice

.param group = 0
.csparam group_index = {group}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each point starts from reset, which clears the last run's state and every
* alter and save, so the operating point is found afresh from the deck.
let offset = 0
while offset < 8
  let code = 8 * group_index + offset
  set code = "$&code"
  foreach vt 000 060 120
    reset
    save xdut.tp xdut.tn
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
    wrdata w_c{$code}_v{$vt}.wrdata vd
  end
  let offset = offset + 1
end
echo "codes_run = $&offset"
.endc
.end
