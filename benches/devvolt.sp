* nowtune devvolt: largest terminal voltages of every MOS device
* ---------------------------------------------------------------------------
* devvolt.sp : device voltages at the ends of code, Vtune and mode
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

listing e > devices.txt

* both ends of the code, of Vtune and of the mode; the same wide-flag loop
* as in the kvco bench sets the file label
foreach code 0 63
  alterparam bank_code = $code
  foreach wide 1 0
    alterparam wide = $wide
    set mode = n
    if $wide = 1
      set mode = w
    end
    foreach vt 0.00 1.20
      alterparam tune_v = $vt
      reset
      tran 10p 30n
      wrdata {$mode}_c{$code}_v{$vt}.wrdata all
    end
  end
end
.endc
.end
