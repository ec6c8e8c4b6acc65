* ---------------------------------------------------------------------------
* buf.sp : swing, gain, input load and current of nowtune_buf
* ---------------------------------------------------------------------------

.option num_threads=1 method=gear reltol=1e-4

* ---- tank source ------------------------------------------------------------
* The tank is stood in by a differential sine at its common mode behind
* 100 ohm per side. amp_mv is the differential peak-to-peak at the source.
.param amp_mv=800 freq_mhz=1600 vcm=0.6 isink_value=50u

vsup   vdd  0    {vdd}
vgnd   vss  0    0
isink  ibias vss {isink_value}

vsrcp  srcp 0 dc {vcm} ac 0.5     sin({vcm} {amp_mv/4000}  {freq_mhz*1e6})
vsrcn  srcn 0 dc {vcm} ac 0.5 180 sin({vcm} {-amp_mv/4000} {freq_mhz*1e6})
rsrcp  srcp inp 100
rsrcn  srcn inn 100

xdut   inp inn outp outn vdd vss ibias vdd nowtune_buf

* ---- loads ------------------------------------------------------------------
cpresp outp vss 40f
cpresn outn vss 40f
cuserp outp vss 100f
cusern outn vss 100f

* first operating point
* Without these hints the operating point needs gmin stepping at tt.
.nodeset v(xdut.gp)=0 v(xdut.gn)=0 v(outp)=0.65 v(outn)=0.65 v(ibias)=0.7

.save v(inp) v(inn) v(outp) v(outn) i(vsup) i(vsrcp)

.control
set num_threads=1

* ---- input load per side ----------------------------------------------------
ac lin 3 1.3e9 1.9e9
let yin = -i(vsrcp)/v(inp)
let cin = imag(yin)/(2*pi*frequency)
let rin = 1/real(yin)
let cin_1g3 = real(cin[0])*1e15
let cin_1g6 = real(cin[1])*1e15
let cin_1g9 = real(cin[2])*1e15
let rin_1g6 = real(rin[1])/1e3
echo "cin_1g3_ff = $&cin_1g3"
echo "cin_1g6_ff = $&cin_1g6"
echo "cin_1g9_ff = $&cin_1g9"
echo "rin_1g6_kohm = $&rin_1g6"

* ---- swing against tank amplitude and frequency -----------------------------
* The gates start at their settled bias (checked over 40 ns), so 4 ns of
* run-in is enough ahead of the 8 ns window.
foreach amp_tag 550 800 1400
  foreach freq_tag 1300 1600 1900
    alterparam amp_mv = $amp_tag
    alterparam freq_mhz = $freq_tag
    reset
    tran 2p 12n 0 2p
    linearize v(inp) v(inn) v(outp) v(outn) i(vsup)
    let first = floor(4n/2p)
    let last = length(time) - 1
    let outd = v(outp) - v(outn)
    let ind = v(inp) - v(inn)
    let outc = (v(outp) + v(outn))/2
    let isup = -i(vsup)
    let outw = outd[first,last]
    let inw = ind[first,last]
    let outcw = outc[first,last]
    let isupw = isup[first,last]
    let swing = (vecmax(outw) - vecmin(outw))*1e3
    let inswing = (vecmax(inw) - vecmin(inw))*1e3
    let gain = swing/inswing
    let ocm = mean(outcw)
    let idd = mean(isupw)*1e3
    echo "swing_in{$amp_tag}_f{$freq_tag} = $&swing"
    echo "gain_in{$amp_tag}_f{$freq_tag} = $&gain"
    echo "ocm_in{$amp_tag}_f{$freq_tag} = $&ocm"
    echo "idd_in{$amp_tag}_f{$freq_tag} = $&idd"
  end
end

* ---- sink off ---------------------------------------------------------------
* The pin floats up near vdd, so only the near-zero VSG of the current
* sources holds them off. Their leakage at ff_hot is the figure to watch.
alterparam isink_value = 0
alterparam amp_mv = 0
reset
tran 0.1n 200n
linearize i(vsup)
let isup = -i(vsup)
let tail = floor(length(time)/2)
let last = length(time) - 1
let isupw = isup[tail,last]
let idle = mean(isupw)*1e6
echo "idle_ua = $&idle"
.endc

.end
