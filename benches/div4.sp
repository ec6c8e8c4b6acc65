div4 bench
* ---------------------------------------------------------------------------
* div4.sp : ratio, sensitivity, current and input load of nowtune_div4
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---- stimulus --------------------------------------------------------------
.param fin=1.6e9 vpp=0.3 isink=50u enable=1

vdd  vdd 0 {vdd}
vss  vss 0 0
isnk ibias 0 {isink}
ven  en_drive 0 {enable*vdd}
ren  en_drive en 1k

* buffer stand-in: 150 ohm per side and the 100 fF user load
vsp  srcp 0 sin(0.6 {vpp/4} {fin})
vsn  srcn 0 sin(0.6 {-vpp/4} {fin})
rsp  srcp inp 150
rsn  srcn inn 150
cup  inp 0 100f
cun  inn 0 100f
vmp  inp pinp 0
vmn  inn pinn 0

xdut pinp pinn fdiv vdd vss ibias en nowtune_div4
.ic v(xdut.s1p)=1.2 v(xdut.s1n)=0.8

* band-select counter input
cfdiv fdiv 0 10f
xlp  count fdiv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln  count fdiv 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- tail copy for VDSAT ---------------------------------------------------
* A bench copy of the first latch's tail sees its mean VGS and VDS, so that
* the model's own vdss can be read without probing inside the cell.
egate tgate 0 xdut.vbn 0 1
edrn  tdrain 0 xdut.xmaster1.tail 0 1
xtail tdrain tgate 0 0 sg13_lv_nmos w=24u l=0.5u ng=4

.control
set num_threads=1
set wr_singlescale
let periods = 50
let worst_ratio = 4
let worst_error = 0
let least_swing = 1

* ---- division at 300 mVpp --------------------------------------------------
foreach f 1.3e9 1.6e9 1.9e9
  alterparam fin = $f
  alterparam vpp = 0.3
  alterparam isink = 50u
  alterparam enable = 1
  reset
  let tstep = 1/($f*40)
  let settle = 12n
  let tstop = settle + (periods + 3)*4/$f
  save v(fdiv) v(pinp) v(pinn) i(vmp) i(vdd) v(xdut.xmaster1.tail) @n.xtail.nsg13_lv_nmos[vdss]
  tran $&tstep $&tstop 0 $&tstep
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(fdiv)=0.6 rise=1 td=$&settle
  meas tran t_last when v(fdiv)=0.6 rise=51 td=$&settle
  meas tran fdiv_low min v(fdiv) from=$&settle to=$&tstop
  meas tran fdiv_high max v(fdiv) from=$&settle to=$&tstop
  let vdiff = v(pinp) - v(pinn)
  meas tran swing pp vdiff from=$&settle to=$&tstop
  let ratio = 0
  if t_first > 0 and t_last > 0 and fdiv_low < 0.1 and fdiv_high > 1.0
    let ratio = (t_last - t_first)/periods*$f
  end
  let mhz = $f/1e6
  let swing_mv = swing*1000
  echo "div_ratio_$&mhz = $&ratio"
  echo "swing_mvpp_$&mhz = $&swing_mv"
  if abs(ratio - 4) > worst_error
    let const.worst_error = abs(ratio - 4)
    let const.worst_ratio = ratio
  end
  if swing < least_swing
    let const.least_swing = swing
  end

  * supply current, tail headroom and input load at mid band
  if $f = 1.6e9
    meas tran idd avg i(vdd) from=$&settle to=$&tstop
    meas tran tail_vds avg v(xdut.xmaster1.tail) from=$&settle to=$&tstop
    meas tran tail_vdsat avg @n.xtail.nsg13_lv_nmos[vdss] from=$&settle to=$&tstop
    let idd_ma = -idd*1000
    let tail_vds_mv = tail_vds*1000
    let tail_vdsat_mv = tail_vdsat*1000
    let tail_margin_mv = tail_vds_mv - tail_vdsat_mv
    echo "idd_ma = $&idd_ma"
    echo "tail_vds_mv = $&tail_vds_mv"
    echo "tail_vdsat_mv = $&tail_vdsat_mv"
    echo "tail_margin_mv = $&tail_margin_mv"

    * per-side admittance at the input frequency over whole input periods
    let t_from = settle
    let t_to = settle + 200/$f
    let phase = 2*pi*$f*time
    let icos = i(vmp)*cos(phase)
    let isin = i(vmp)*sin(phase)
    let vcos = v(pinp)*cos(phase)
    let vsin = v(pinp)*sin(phase)
    meas tran ir integ icos from=$&t_from to=$&t_to
    meas tran ii integ isin from=$&t_from to=$&t_to
    meas tran vr integ vcos from=$&t_from to=$&t_to
    meas tran vi integ vsin from=$&t_from to=$&t_to
    let cin_ff = (ir*vi - ii*vr)/(vr*vr + vi*vi)/(2*pi*$f)*1e15
    echo "cin_ff = $&cin_ff"
  end
  destroy all
end
echo "div_ratio = $&worst_ratio"
let least_swing_mv = least_swing*1000
echo "swing_mvpp = $&least_swing_mv"

* ---- self-oscillation ------------------------------------------------------
alterparam vpp = 0
reset
let tstop = 12n + 100n
save v(fdiv)
tran 10p $&tstop 0 10p
let t_first = -1
let t_last = -1
meas tran t_first when v(fdiv)=0.6 rise=1 td=12n
meas tran t_last when v(fdiv)=0.6 rise=21 td=12n
let self_osc_ghz = 0
if t_first > 0 and t_last > 0
  let self_osc_ghz = 2*20/(t_last - t_first)/1e9
end
let self_osc_input_ghz = 2*self_osc_ghz
echo "self_osc_ghz = $&self_osc_ghz"
echo "self_osc_input_ghz = $&self_osc_input_ghz"
destroy all

* ---- sensitivity -----------------------------------------------------------
* Swing falls from 300 mVpp until the first count that is not exactly 4; the
* least swing printed is the last one that divided.
foreach f 1.3e9 1.6e9 1.9e9
  let least = 1
  foreach a 0.3 0.15 0.07 0.035 0.018 0.009
    alterparam fin = $f
    alterparam vpp = $a
    reset
    let tstep = 1/($f*40)
    let settle = 12n
    let tstop = settle + (periods + 3)*4/$f
    save v(fdiv)
    tran $&tstep $&tstop 0 $&tstep
    let t_first = -1
    let t_last = -1
    meas tran t_first when v(fdiv)=0.6 rise=1 td=$&settle
    meas tran t_last when v(fdiv)=0.6 rise=51 td=$&settle
    let ratio = 0
    if t_first > 0 and t_last > 0
      let ratio = (t_last - t_first)/periods*$f
    end
    if abs(ratio - 4) > 0.001
      destroy all
      break
    end
    let const.least = $a
    destroy all
  end
  let mhz = $f/1e6
  let least_mv = least*1000
  echo "sens_mvpp_$&mhz = $&least_mv"
end

* ---- disabled --------------------------------------------------------------
alterparam vpp = 0.3
alterparam fin = 1.6e9
alterparam isink = 0
reset
save i(vdd) v(fdiv)
tran 20p 40n 0 20p
meas tran idd_nosink avg i(vdd) from=20n to=40n
meas tran fdiv_nosink max v(fdiv) from=20n to=40n
let idd_nosink_ua = -idd_nosink*1e6
echo "idd_nosink_ua = $&idd_nosink_ua"
echo "fdiv_nosink_v = $&fdiv_nosink"
destroy all

alterparam enable = 0
reset
save i(vdd) v(fdiv)
tran 20p 40n 0 20p
meas tran idd_off avg i(vdd) from=20n to=40n
meas tran fdiv_off max v(fdiv) from=20n to=40n
let idd_off_ua = -idd_off*1e6
echo "idd_off_ua = $&idd_off_ua"
echo "fdiv_off_v = $&fdiv_off"
.endc
.end
