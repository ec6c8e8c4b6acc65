* nowtune devvolt: largest terminal voltages of every MOS device
* ---------------------------------------------------------------------------
* devvolt.sp : device voltages at codes 0 and 63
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

foreach code 0 63
  alterparam bank_code = $code
  reset
  tran 10p 30n
  wrdata c{$code}.wrdata all
end
.endc
.end
