cv: varactor effective capacitance against vtune with the tank swing
* ---------------------------------------------------------------------------
* cv.sp : swing-averaged C-V of the varactor in both modes
* ---------------------------------------------------------------------------

.param ct_level=0.6 amplitude=0.4 fosc=1.6e9

* supplies
vsupply vdd 0 {vdd}

* bias current, as the core's sink draws it
isink ivar 0 25u

* tank drive at the settled swing, per side
vct ct 0 {ct_level}
vp  tp ct sin(0 {amplitude} {fosc})
vn  tn ct sin(0 {-amplitude} {fosc})

* control, through 1 kohm
vtun  vtune_s 0 0.6
vmode mode_s  0 {vdd}
rtun  vtune_s vtune 1k
rmode mode_s  mode  1k

xvar tp tn vtune mode vpark ivar vdd vdd 0 nowtune_var

.option method=gear reltol=1e-4 num_threads=1
.save i(vp) vpark xvar.vbias

.control
set num_threads=1
let vlogic = @vsupply[dc]
let w = 2*pi*1.6e9

* bias levels
op
let park = v(vpark)
let bias = v(xvar.vbias)
echo "vpark_v = $&park"
echo "vbias_v = $&bias"
destroy all
setplot const

foreach m 1 0
  let vm = vlogic*$m
  alter vmode dc = $&vm
  foreach vt 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
    alter vtun dc = $vt

* ten periods after 20 ns
    tran 2p 26.25n 20n
    linearize i(vp)
    let q = i(vp)*cos(w*time)
    let c = -2*mean(q)/(w*2*0.4)*1e15
    echo "cv mode $m vtune $vt c_diff_ff $&c"
    destroy all
    setplot const
  end
end
.endc
.end
