* nowtune supply: mean current of core, buffer and prescaler at each enable level
* ---------------------------------------------------------------------------
* supply.sp : supply current over a settled transient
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

* code 32, Vtune mid scale, en = 11
alterparam bank_code = 32
reset
save vdd#branch
tran 10p 60n
let idd = vdd#branch
wrdata supply.wrdata idd

* en = 01, the low tail level alone
alterparam tail_legs = 1
reset
save vdd#branch
tran 10p 60n
let idd = vdd#branch
wrdata supply_low.wrdata idd

* off, en = 00: the enables rise only after the run
alterparam tail_legs = 2
alterparam enable_ns = 1e6
alterparam kick_ma = 0
reset
save vdd#branch
tran 100p 60n
let idd = vdd#branch
wrdata off.wrdata idd
.endc
.end
