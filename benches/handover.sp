* nowtune handover: half-window and narrow-mode reach around the park voltage
* ---------------------------------------------------------------------------
* handover.sp : wide and narrow points around vpark, code steps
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

* park voltage of this corner
* Band select holds vtune at vpark, so the aim window and the code steps are
* taken around the level that the macro puts out at this corner.
op
let level = v(vpark)
set park_text = "$&level"
destroy all
setplot const
let park = $park_text
echo "park voltage $&park"

foreach code 0 32 63
  alterparam bank_code = $code

  * wide mode across the aim window
  alterparam wide = 1
  foreach offset -0.20 0.00 0.20
    let tune = park + ($offset)
    set point = park
    if $offset < 0
      set point = low
    end
    if $offset > 0
      set point = high
    end
    alterparam tune_v = $&tune
    reset
    save xdut.tp xdut.tn vpark
    tran 10p 30n
    let vd = v(xdut.tp) - v(xdut.tn)
    let park_level = v(vpark)
    let tune_level = vd * 0 + $&const.tune
    wrdata w_c{$code}_{$point}.wrdata vd park_level tune_level
    destroy all
    setplot const
  end

  * narrow mode over the whole Vtune range
  alterparam wide = 0
  foreach end 0 1 2
    let tune = park
    set point = park
    if $end = 0
      let tune = 0
      set point = v0.00
    end
    if $end = 2
      let tune = 1.2
      set point = v1.20
    end
    alterparam tune_v = $&tune
    reset
    save xdut.tp xdut.tn vpark
    tran 10p 30n
    let vd = v(xdut.tp) - v(xdut.tn)
    let park_level = v(vpark)
    let tune_level = vd * 0 + $&const.tune
    wrdata n_c{$code}_{$point}.wrdata vd park_level tune_level
    destroy all
    setplot const
  end
end

* neighbours for the largest code step, wide mode at the park voltage
alterparam wide = 1
alterparam tune_v = $&park
foreach code 1 31 62
  alterparam bank_code = $code
  reset
  save xdut.tp xdut.tn vpark
  tran 10p 30n
  let vd = v(xdut.tp) - v(xdut.tn)
  let park_level = v(vpark)
  let tune_level = vd * 0 + $&const.park
  wrdata w_c{$code}_park.wrdata vd park_level tune_level
  destroy all
  setplot const
end
.endc
.end
