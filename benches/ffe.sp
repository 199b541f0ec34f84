boulder-rx receive ffe: boost, delay chain, main gain and headroom

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/bias.sp
.include circuits/ffe_acc.sp
.include circuits/ffe_buf.sp
.include circuits/ffe_sum.sp
.include circuits/ffe.sp

* tap code 15 and the nominal delay code 3 (nearest 500 ps at tt)
.param t0=1 t1=1 t2=1 t3=1
.param d0=1 d1=1 d2=0

* supplies and reference
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iref vddb ibias 20u
xbias ibias vbn vbn_ffe vcm_ffe vddb 0 bias

* tia and replica outputs at their trip point, 400 ohm each
vsp sp 0 dc 0.8 ac 0.5
vsn sn 0 dc 0.8 ac 0.5 180
rsp sp inp 400
rsn sn inn 400

* static codes
vt0 tap0 0 {t0*vdd}
vt1 tap1 0 {t1*vdd}
vt2 tap2 0 {t2*vdd}
vt3 tap3 0 {t3*vdd}
vd0 dly0 0 {d0*vdd}
vd1 dly1 0 {d1*vdd}
vd2 dly2 0 {d2*vdd}

xffe inp inn outp outn tap0 tap1 tap2 tap3 dly0 dly1 dly2 vbn_ffe vcm_ffe vdd 0 ffe

* four slicer inputs with their wiring
cslp outp 0 40f
csln outn 0 40f

.control
set num_threads=1

* vectors made before the first analysis live in the constant plot and survive every reset
let hr = vector(8)
let lf = vector(16)
let hf = vector(16)
let ratio = vector(16)
let dly = vector(8)
let tapcode = 0
let dlycode = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let h0r = 1
let h0i = 0
let main_gain = 0
let chain_gain = 0
let chain_loss_db = 0
let delay_ps = 0
let value = 0

* operating point, tap code 15
op
let idd_ma = -i(vdd)*1000
let ffe_in_cm_v = (v(xffe.xp) + v(xffe.xn))/2
let out_cm_v = (v(outp) + v(outn))/2
echo "idd_ma = $&idd_ma"
echo "ffe_in_cm_v = $&ffe_in_cm_v"
echo "out_cm_v = $&out_cm_v"

* headroom, vds - vdsat of each tail and of the input devices under each load
* stage 1 has the lowest input common mode, stage 2 the lowest input-device vds
let hr_b1 = v(xffe.xb1.tail) - @m.xffe.xb1.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hr_b2 = v(xffe.xb2.tail) - @m.xffe.xb2.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hr_buf_tail_v = min(hr_b1, hr_b2)
let hr[0] = v(xffe.d1p) - v(xffe.xb1.tail) - @m.xffe.xb1.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[1] = v(xffe.d1n) - v(xffe.xb1.tail) - @m.xffe.xb1.xmip.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[2] = v(xffe.d2p) - v(xffe.xb2.tail) - @m.xffe.xb2.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[3] = v(xffe.d2n) - v(xffe.xb2.tail) - @m.xffe.xb2.xmip.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_buf_load_v = vecmin(hr[0,3])
let hr_sum_tail_v = v(xffe.xsum.tm) - @m.xffe.xsum.xmtm.msky130_fd_pr__nfet_01v8[vdsat]
let hr[4] = v(outp) - v(xffe.xsum.tm) - @m.xffe.xsum.xmxn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[5] = v(outn) - v(xffe.xsum.tm) - @m.xffe.xsum.xmxp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[6] = v(outp) - v(xffe.xsum.td3) - @m.xffe.xsum.xmd3p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[7] = v(outn) - v(xffe.xsum.td3) - @m.xffe.xsum.xmd3n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_sum_load_v = vecmin(hr[4,7])
let hr_tap_tail_v = v(xffe.xsum.td3) - v(xffe.xsum.sd3) - @m.xffe.xsum.xmt3.msky130_fd_pr__nfet_01v8[vdsat]
echo "hr_buf_tail_v = $&hr_buf_tail_v"
echo "hr_buf_load_v = $&hr_buf_load_v"
echo "hr_sum_tail_v = $&hr_sum_tail_v"
echo "hr_sum_load_v = $&hr_sum_load_v"
echo "hr_tap_tail_v = $&hr_tap_tail_v"

* tap sweep at the nominal delay code
* index 1 is 20 MHz, twenty times the ac-coupling corner, and index 99 is 1 GHz
while tapcode < 16
  let bit0 = tapcode - 2*floor(tapcode/2)
  let bit1 = floor(tapcode/2) - 2*floor(tapcode/4)
  let bit2 = floor(tapcode/4) - 2*floor(tapcode/8)
  let bit3 = floor(tapcode/8)
  alterparam t0 = $&bit0
  alterparam t1 = $&bit1
  alterparam t2 = $&bit2
  alterparam t3 = $&bit3
  reset
  ac lin 201 10meg 2.01g
  let h = v(outp) - v(outn)
  let lf[tapcode] = mag(h[1])
  let hf[tapcode] = mag(h[99])
  if tapcode = 0
    let h0r = real(h[1])
    let h0i = imag(h[1])
    let main_gain = mag(h[1]/(v(xffe.xp)[1] - v(xffe.xn)[1]))
  end
  let ratio[tapcode] = (real(h[1])*h0r + imag(h[1])*h0i)/(h0r^2 + h0i^2)
  let tapcode = tapcode + 1
end

* delay chain at tap code 15, chain loss is taken against its own 20 MHz gain
let hchain = (v(xffe.dp) - v(xffe.dn))/(v(xffe.xp) - v(xffe.xn))
let chain_gain = mag(hchain[1])
let chain_loss_db = 20*log10(mag(hchain[1])/mag(hchain[99]))
let phase = cph(hchain)
let delay_ps = -(phase[100] - phase[98])/(2*pi*20e6)*1e12

* alpha*g is read from the low-frequency gain against tap code 0
let alpha_g = 1 - ratio
let boost = 20*log10(hf/lf)
let boost_db = boost[15]
let alpha_g_top = alpha_g[15]

let distance = abs(alpha_g - 0.47)
let tap_047 = 0
let best = distance[0]
let tapcode = 1
while tapcode < 16
  if distance[tapcode] < best
    let best = distance[tapcode]
    let tap_047 = tapcode
  end
  let tapcode = tapcode + 1
end
let boost_047_db = boost[tap_047]
let alpha_g_047 = alpha_g[tap_047]

let distance = abs(alpha_g - 0.35)
let tap_035 = 0
let best = distance[0]
let tapcode = 1
while tapcode < 16
  if distance[tapcode] < best
    let best = distance[tapcode]
    let tap_035 = tapcode
  end
  let tapcode = tapcode + 1
end
let alpha_g_035 = alpha_g[tap_035]

echo "boost_db = $&boost_db"
echo "alpha_g_top = $&alpha_g_top"
echo "tap_047 = $&tap_047"
echo "alpha_g_047 = $&alpha_g_047"
echo "boost_047_db = $&boost_047_db"
echo "tap_035 = $&tap_035"
echo "alpha_g_035 = $&alpha_g_035"
echo "main_gain = $&main_gain"
echo "chain_gain = $&chain_gain"
echo "chain_loss_db = $&chain_loss_db"
echo "delay_ps = $&delay_ps"

* delay sweep at tap code 15
while dlycode < 8
  let bit0 = dlycode - 2*floor(dlycode/2)
  let bit1 = floor(dlycode/2) - 2*floor(dlycode/4)
  let bit2 = floor(dlycode/4)
  alterparam d0 = $&bit0
  alterparam d1 = $&bit1
  alterparam d2 = $&bit2
  reset
  ac lin 201 10meg 2.01g
  let hchain = (v(xffe.dp) - v(xffe.dn))/(v(xffe.xp) - v(xffe.xn))
  let phase = cph(hchain)
  let dly[dlycode] = -(phase[100] - phase[98])/(2*pi*20e6)*1e12
  let value = dly[dlycode]
  echo "delay_ps_code$&dlycode = $&value"
  let dlycode = dlycode + 1
end
let delay_min_ps = dly[0]
let delay_max_ps = dly[7]
echo "delay_min_ps = $&delay_min_ps"
echo "delay_max_ps = $&delay_max_ps"

* summer bandwidth, main path from the ffe_acc output at tap code 0 and the nominal delay code
alterparam t0 = 0
alterparam t1 = 0
alterparam t2 = 0
alterparam t3 = 0
alterparam d0 = 1
alterparam d1 = 1
alterparam d2 = 0
reset
ac dec 50 10meg 20g
let hmain = mag((v(outp) - v(outn))/(v(xffe.xp) - v(xffe.xn)))
let hnorm = hmain/hmain[0]
meas ac summer_pole_hz when hnorm=0.7071 fall=1
.endc
.end
