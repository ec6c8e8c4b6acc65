* nowtune devvolt: largest terminal voltages of every MOS device
* ---------------------------------------------------------------------------
* devvolt.sp : device voltages at codes 0 and 63
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4
.ic v(xdut.tp)=0.9 v(xdut.tn)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the expanded netlist names every device and its nodes
listing e > devices.txt

foreach code 0 63
  let k = 0
  foreach name vb0 vb1 vb2 vb3 vb4 vb5
    let level = vsup * (floor($code/2^k) - 2*floor($code/2^(k+1)))
    alter $name dc = $&level
    let k = k + 1
  end
  tran 10p 30n
  wrdata c{$code}.wrdata all
end
.endc
.end
