boulder-rx receive ffe under mismatch: chain gain, effective tap, output offset and supply current

.include circuits/bias.sp
.include circuits/ffe_acc.sp
.include circuits/ffe_buf.sp
.include circuits/ffe_sum.sp
.include circuits/ffe.sp

* supplies and reference
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iref vddb ibias 20u
xbias ibias vbn vbn_ffe vcm_ffe vddb 0 bias

* tia and replica outputs at their trip point, 400 ohm each, no signal at the operating point
vsp sp 0 dc 0.8 ac 0.5
vsn sn 0 dc 0.8 ac 0.5 180
rsp sp inp 400
rsn sn inn 400

* codes, delay code 3
vt0 tap0 0 dc 0
vt1 tap1 0 dc 0
vt2 tap2 0 dc 0
vt3 tap3 0 dc 0
vd0 dly0 0 dc {vdd}
vd1 dly1 0 dc {vdd}
vd2 dly2 0 dc 0

xffe inp inn outp outn tap0 tap1 tap2 tap3 dly0 dly1 dly2 vbn_ffe vcm_ffe vdd 0 ffe

* four slicer inputs with their wiring
cslp outp 0 40f
csln outn 0 40f

.csparam vsup={vdd}

.control
set num_threads=1

* vectors made before the first analysis survive every analysis
let level = 0
let out_offset_tap0_mv = 0
let chain_offset_mv = 0
let h0r = 1
let h0i = 0
let value = 0

* tap code 0: output offset, the ac-coupled input carries none
op
let out_offset_tap0_mv = (v(outp) - v(outn))*1000
let chain_offset_mv = (v(xffe.dp) - v(xffe.dn))*1000
ac lin 3 20meg 40meg
let h0r = real(v(outp)[0] - v(outn)[0])
let h0i = imag(v(outp)[0] - v(outn)[0])

* tap code 15
let level = vsup
alter vt0 dc = $&level
alter vt1 dc = $&level
alter vt2 dc = $&level
alter vt3 dc = $&level
op
let out_offset_tap15_mv = (v(outp) - v(outn))*1000
let idd_ma = -(i(vdd) + i(vddb))*1000
let vbn_ffe_v = v(vbn_ffe)
echo "out_offset_tap0_mv = $&out_offset_tap0_mv"
echo "out_offset_tap15_mv = $&out_offset_tap15_mv"
echo "chain_offset_mv = $&chain_offset_mv"
echo "idd_ma = $&idd_ma"
echo "vbn_ffe_v = $&vbn_ffe_v"

* chain gain and effective tap at 20 mhz, the real part of the ratio keeps the sign of alpha*g
ac lin 3 20meg 40meg
let hchain = (v(xffe.dp) - v(xffe.dn))/(v(xffe.xp) - v(xffe.xn))
let chain_gain = mag(hchain[0])
let h = v(outp) - v(outn)
let ratio = (real(h[0])*h0r + imag(h[0])*h0i)/(h0r^2 + h0i^2)
let alpha_g_top = 1 - ratio
echo "chain_gain = $&chain_gain"
echo "alpha_g_top = $&alpha_g_top"
.endc
.end
