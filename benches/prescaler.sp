* nowtune prescaler: input swing and division at the band ends
* ---------------------------------------------------------------------------
* prescaler.sp : prescaler input swing and ratio, both enable levels
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
* Steps of 20 ps and reltol 1e-3: the figures are a swing and whole input
* cycles, which read the same as at 10 ps and 1e-4 to 0.3 mV (design notes,
* section 3), in half the time.
.option num_threads=1 method=trap reltol=1e-3 klu
.include benches/common/kick.spice

* first-latch tail copy for VDSAT
* A bench copy of the tail sees the tail's own VGS and VDS, so the model's
* vdss is read without probing a device inside the cell.
etail_gate  tail_gate  0 xdut.xdiv.vbn 0 1
etail_drain tail_drain 0 xdut.xdiv.xmaster1.tail 0 1
xtail_copy  tail_drain tail_gate 0 0 sg13_lv_nmos w=24u l=0.5u ng=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* band ends at both enable levels
* e01 runs the low tail level alone, where the swing is least. The loop runs
* on the number of legs because ngspice reads a bare word in an if as a
* vector name.
foreach legs 1 2
  alterparam tail_legs = $legs
  set enable = e11
  if $legs = 1
    set enable = e01
  end
  foreach end 0 63
    alterparam bank_code = $end
    set vt = "0.00"
    if $end = 63
      set vt = "1.20"
    end
    alterparam tune_v = $vt
    reset
    save lo_p lo_n fdiv xdut.xdiv.xmaster1.tail @n.xtail_copy.nsg13_lv_nmos[vdss]
    tran 20p 64n
    let vlo = v(lo_p) - v(lo_n)
    let fdiv = v(fdiv)
    let tail = v(xdut.xdiv.xmaster1.tail)
    let vdsat = @n.xtail_copy.nsg13_lv_nmos[vdss]
    let vsup_level = fdiv * 0 + vsup
    wrdata {$enable}_w_c{$end}_v{$vt}.wrdata vlo fdiv tail vdsat vsup_level
  end
end
.endc
.end
