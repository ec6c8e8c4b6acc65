* nowtune kvco: gain, slope, aim window, narrow reach and device voltages
* ---------------------------------------------------------------------------
* kvco.sp : tuning points around vpark, both modes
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

listing e > devices.txt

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

* wide and narrow curves at three codes
* The wide points are the slope points too. The four ends at codes 0 and 63
* keep every node for the device voltages. ngspice reads a bare word in an if
* as a vector name, so the loops run on numbers and set the labels from them.
foreach code 0 32 63
  alterparam bank_code = $code
  foreach wide 1 0
    alterparam wide = $wide
    set mode = n
    if $wide = 1
      set mode = w
    end
    foreach place 0 1 2 3 4
      let tune = park
      set point = park
      if $place = 0
        let tune = 0
        set point = v0.00
      end
      if $place = 1
        let tune = park - 0.2
        set point = low
      end
      if $place = 3
        let tune = park + 0.2
        set point = high
      end
      if $place = 4
        let tune = 1.2
        set point = v1.20
      end
      set keep = 0
      if $place = 0
        set keep = 1
      end
      if $place = 4
        set keep = 1
      end
      if $code = 32
        set keep = 0
      end
      * narrow mode needs only its ends and the park voltage
      set run = 1
      if $wide = 0
        if $place = 1
          set run = 0
        end
        if $place = 3
          set run = 0
        end
      end
      if $run = 1
        alterparam tune_v = $&tune
        reset
        delete all
        if $keep = 1
          save all
        else
          save xdut.tp xdut.tn vpark
        end
        tran 10p 30n
        let vd = v(xdut.tp) - v(xdut.tn)
        let park_level = v(vpark)
        let tune_level = vd * 0 + $&const.tune
        if $keep = 1
          wrdata {$mode}_c{$code}_{$point}.wrdata all
        else
          wrdata {$mode}_c{$code}_{$point}.wrdata vd park_level tune_level
        end
        destroy all
        setplot const
      end
    end
  end
end

* neighbours for the largest code step, wide mode at the park voltage
alterparam wide = 1
alterparam tune_v = $&park
foreach code 1 31 62
  alterparam bank_code = $code
  reset
  delete all
  save xdut.tp xdut.tn vpark
  tran 10p 30n
  let vd = v(xdut.tp) - v(xdut.tn)
  let park_level = v(vpark)
  let tune_level = vd * 0 + $&const.park
  wrdata w_c{$code}_park.wrdata vd park_level tune_level
  destroy all
  setplot const
end

* gain at code 32 in both modes, about 0.6 V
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
    delete all
    save xdut.tp xdut.tn
    tran 10p 30n
    let vd = v(xdut.tp) - v(xdut.tn)
    wrdata {$mode}_c32_v{$vt}.wrdata vd
    destroy all
    setplot const
  end
end
.endc
.end
