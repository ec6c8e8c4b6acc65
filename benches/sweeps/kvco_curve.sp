* nowtune kvco curve: f against Vtune in one mode at one code
* ---------------------------------------------------------------------------
* kvco_curve.sp : Vtune 0 to 1.2 V in 0.1 V steps
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4
.include benches/common/kick.spice

.param code = 32 wide = 1
.csparam bank_code = {code}
.csparam wide_mode = {wide}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let mode_level = vsup * wide_mode
set code = "$&bank_code"
if wide_mode > 0.5
  set mode = w
else
  set mode = n
end

* Each point starts from reset, which clears the last run's state and every
* alter and save, so the operating point is found afresh from the deck.
foreach vt 000 010 020 030 040 050 060 070 080 090 100 110 120
  reset
  save xdut.tp xdut.tn
  alter vmode dc = $&mode_level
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
  wrdata {$mode}_c{$code}_v{$vt}.wrdata vd
end
echo "code_run = $code"
.endc
.end
