vpark_settle: a loop filter held on vpark from either rail
* ---------------------------------------------------------------------------
* vpark_settle.sp : settling of a loop filter switched onto vpark
* ---------------------------------------------------------------------------
* During band select the user holds vtune on vpark. Here the loop filter is a
* single capacitor from vtune to ground, precharged to a rail, and a 100 ohm
* switch joins vtune to vpark at 10 ns. The macro is in wide mode, so the
* varactors' gates load vtune as they do in use. The tank is held at its
* centre-tap level with no swing: vpark's bias is a DC matter.

* supplies
vsupply vdd 0 {vdd}

* bias current, as the core's sink draws it
isink ivar 0 25u

* tank nodes at the centre-tap level
vct ct 0 0.68
rtp tp ct 1
rtn tn ct 1

* wide mode
vmode mode 0 {vdd}

xvar tp tn vtune mode vpark ivar vdd vdd 0 nowtune_var

* loop filter, precharge and hold switch
.param cload_pf=10 vpre=0
cfilter vtune 0 {cload_pf * 1p}
vpre  pre 0 {vpre}
vhold hold 0 pulse(0 1 10n 1n 1n 1 2)
vfree free 0 pulse(1 0 10n 1n 1n 1 2)
spre  pre vtune free 0 switch
shold vtune vpark hold 0 switch
.model switch sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

.option method=gear reltol=1e-4 num_threads=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* vpark before the filter is joined to it
op
let park = v(vpark)
echo "vpark_open_v = $&park"
destroy all
foreach cap 10 47 100
  alterparam cload_pf = $cap
  foreach rail 0 1.2
    alterparam vpre = $rail
    reset
    save vtune vpark
    tran 1n 40u 0 5n
    wrdata vpark_c{$cap}_v{$rail}.wrdata vtune vpark
    destroy all
  end
end
.endc
