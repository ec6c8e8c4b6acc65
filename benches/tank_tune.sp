tank_tune: core with coil and wire loads, frequency against code and vtune
* ---------------------------------------------------------------------------
* tank_tune.sp : frequency, swing and current of the tank
* ---------------------------------------------------------------------------

.include spice/coil.spice
.include spice/wireload_core.spice

* supplies and bias
vsupply vdd  0 {vdd}
vbench  vddb 0 {vdd}
ibias   0 ibias 50u

* buffer and prescaler bias diodes
xload_buf ibuf ibuf vddb vddb sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xload_div idiv idiv vddb vddb sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* logic and tuning, through 1 kohm
ven1  en1_s  0 {vdd}
ven0  en0_s  0 {vdd}
vmode mode_s 0 {vdd}
vb5   b5_s   0 0
vb4   b4_s   0 0
vb3   b3_s   0 0
vb2   b2_s   0 0
vb1   b1_s   0 0
vb0   b0_s   0 0
vtun  vtune_s 0 0.6
ren1  en1_s  en1  1k
ren0  en0_s  en0  1k
rmode mode_s mode 1k
rb5   b5_s   b5   1k
rb4   b4_s   b4   1k
rb3   b3_s   b3   1k
rb2   b2_s   b2   1k
rb1   b1_s   b1   1k
rb0   b0_s   b0   1k
rtun  vtune_s vtune 1k

* tank
xcore tp tn ct vtune mode b5 b4 b3 b2 b1 b0 en1 en0 ibias ibuf idiv vdd 0 vpark nowtune_core
xcoil tp tn ct 0 nowtune_coil
xwire tp tn ct 0 nowtune_wireload_core
cbuf_p tp 0 60f
cbuf_n tn 0 60f

* start near the settled swing without moving the varactor gate bias
ikick tn tp pulse(0 10m 0.1n 50p 50p 300p)
.option method=gear reltol=1e-4 num_threads=1
.save v(tp) v(tn) i(vsupply)

.control
set num_threads=1
let vlogic = @vsupply[dc]

* points: code, vtune, mode (1 wide, 0 narrow)
compose pcode values 0 0 0 15 15 15 16 16 16 31 31 31 32 32 32 47 47 47 48 48 48 63 63 63 32 32 32 32 32 32
compose ptune values 0 0.6 1.2 0 0.6 1.2 0 0.6 1.2 0 0.6 1.2 0 0.6 1.2 0 0.6 1.2 0 0.6 1.2 0 0.6 1.2 0.5 0.7 0.5 0.6 0.7 0.6
compose pmode values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 1
let npoint = length(pcode)
let k = 0
while k < npoint
  reset
  let code = pcode[k]
  let v5 = vlogic*(floor(code/32) - 2*floor(code/64))
  let v4 = vlogic*(floor(code/16) - 2*floor(code/32))
  let v3 = vlogic*(floor(code/8) - 2*floor(code/16))
  let v2 = vlogic*(floor(code/4) - 2*floor(code/8))
  let v1 = vlogic*(floor(code/2) - 2*floor(code/4))
  let v0 = vlogic*(code - 2*floor(code/2))
  let vt = ptune[k]
  let pm = pmode[k]
  let vm = vlogic*pm
  alter vb5 dc = $&v5
  alter vb4 dc = $&v4
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  alter vtun dc = $&vt
  alter vmode dc = $&vm
  tran 5p 48n 0 10p

* frequency from 50 periods of interpolated crossings
  let vd = v(tp) - v(tn)
  meas tran t1 when vd=0 rise=10
  meas tran t2 when vd=0 rise=60
  meas tran vmax max vd from=38n to=48n
  meas tran vmin min vd from=38n to=48n
  meas tran ivdd avg i(vsupply) from=28n to=48n
  let f = 50/(t2 - t1)/1e9
  let swing = vmax - vmin
  let idd = -ivdd*1000
  echo "point code $&const.code vtune $&const.vt mode $&const.pm f_ghz $&f swing_vpp $&swing idd_ma $&idd"
  destroy all
  setplot const
  let k = k + 1
end
.endc
.end
