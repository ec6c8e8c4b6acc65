* nowtune node settle: bias nodes of the tank over 1 us
* ---------------------------------------------------------------------------
* node_settle.sp : 1 us from the operating point and the start charge
* ---------------------------------------------------------------------------
.include benches/common/macro.spice
.include benches/common/controls.spice
.include benches/common/code.spice
.option num_threads=1 method=trap reltol=1e-4 klu
.include benches/common/kick.spice

* Inner nets carry the flat names of the extracted core (xbank_ref for
* xbank.ref), so this deck runs on the extraction only.
.param code = 16
.csparam case_code = {code}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set code = "$&case_code"
alterparam bank_code = $code
alterparam tune_v = 0.6
reset
save xdut.tp xdut.tn xdut.ct xdut.xcore.xbank_ref
+ xdut.xcore.xbank_line0 xdut.xcore.xbank_line1 xdut.xcore.xbank_line2
+ xdut.xcore.xbank_line3 xdut.xcore.xbank_line4 xdut.xcore.xbank_line5
+ xdut.xcore.xvar_vbias xdut.xcore.xvar_sd_p xdut.xcore.xvar_ctrl_wide vpark
tran 10p 1u
let vd = v(xdut.tp) - v(xdut.tn)
let ct = v(xdut.ct)
let ref = v(xdut.xcore.xbank_ref)
let line0 = v(xdut.xcore.xbank_line0)
let line1 = v(xdut.xcore.xbank_line1)
let line2 = v(xdut.xcore.xbank_line2)
let line3 = v(xdut.xcore.xbank_line3)
let line4 = v(xdut.xcore.xbank_line4)
let line5 = v(xdut.xcore.xbank_line5)
let vbias = v(xdut.xcore.xvar_vbias)
let sd_p = v(xdut.xcore.xvar_sd_p)
let ctrl_wide = v(xdut.xcore.xvar_ctrl_wide)
let vpark_v = v(vpark)
wrdata c{$code}.wrdata vd ct ref line0 line1 line2 line3 line4 line5 vbias sd_p ctrl_wide vpark_v
echo "code_run = $code"
.endc
.end
