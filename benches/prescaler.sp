* nowtune prescaler: input swing and division at the band corners
* ---------------------------------------------------------------------------
* prescaler.sp : prescaler input swing and ratio, both enable levels
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4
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

* Each point starts from reset, which clears the last run's state and every
* alter and save, so the operating point is found afresh from the deck. After
* a transient, ngspice's next operating point could start from its last state
* and settle on a solution with volts across the coil.

* e11 has both tail legs on; e01 the low level alone, where the swing is least.
* The loop runs on the number of legs: ngspice reads a bare word in an if as a
* vector name.
foreach legs 2 1
  if $legs = 1
    set enable = e01
  else
    set enable = e11
  end
  foreach code 0 63
    foreach vt 000 120
      reset
      save lo_p lo_n fdiv xdut.xdiv.xmaster1.tail @n.xtail_copy.nsg13_lv_nmos[vdss]
      if $legs = 1
        alter ven1 dc = 0
        alter @ven1[pulse] = [ 0 0 1n 100p 100p 1 2 ]
      end
      let k = 0
      foreach name vb0 vb1 vb2 vb3 vb4 vb5
        let level = vsup * (floor($code/2^k) - 2*floor($code/2^(k+1)))
        alter $name dc = $&level
        let k = k + 1
      end
      let level = $vt / 100
      alter vtune dc = $&level
      tran 10p 80n
      let vlo = v(lo_p) - v(lo_n)
      let fdiv = v(fdiv)
      let tail = v(xdut.xdiv.xmaster1.tail)
      let vdsat = @n.xtail_copy.nsg13_lv_nmos[vdss]
      wrdata {$enable}_w_c{$code}_v{$vt}.wrdata vlo fdiv tail vdsat
    end
  end
end
.endc
.end
