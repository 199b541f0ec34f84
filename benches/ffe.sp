boulder-rx receive ffe: boost, delay trim, gains, common mode and headroom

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

* tia and replica outputs at their trip point, 400 ohm each
* the main tia side also carries the transient's data from the optical ladder below
vsp sp 0 dc 0.8 ac 0.5
vsn sn ch2 dc 0.8 ac 0.5 180
rsp sp inp 400
rsn sn inn 400

* lane data for the large-signal delay, the optical_link ladder driven by a repeated 7-bit m-sequence
* (1110100) at 2 Gb/s with 30 ps edges
* one period of it fits the same chain delay as 127 bits of prbs7, within 1 ps at tt, ss and ff
* +-160 mV of emf gives the lane's 160 mV pp at the ffe input on long runs, and the pattern starts
* from the mean so that the operating point is the lane's
vemf emf 0 pwl(0 0 1n 0 1.03n 0.16 2.5n 0.16 2.53n -0.16 3n -0.16 3.03n 0.16 3.5n 0.16 3.53n -0.16
+ 4.5n -0.16 4.53n 0.16 r=1.03n)
rsrc emf ch1 50
cvcsel ch1 0 19.8081p
lfibre ch1 ch2 3.7834n
cfibre ch2 0 0.7137p
rterm ch2 0 50

* static tap codes, set from the control block
vt0 tap0 0 dc 0
vt1 tap1 0 dc 0
vt2 tap2 0 dc 0
vt3 tap3 0 dc 0

* delay codes, static for the ac runs and counting 0 to 7 in the transient, one window a code
* a window is the guard, longer than the slowest chain delay, then one period of the pattern, then 250 ps
* so that the next code's switching stays out of the period read
.param lead=2n guard=1.5n period=3.5n window={guard+period+0.25n}
vd0 dly0 0 dc 0 pulse(0 {vdd} {lead+window} 50p 50p {window-50p} {2*window})
vd1 dly1 0 dc 0 pulse(0 {vdd} {lead+2*window} 50p 50p {2*window-50p} {4*window})
vd2 dly2 0 dc 0 pulse(0 {vdd} {lead+4*window} 50p 50p {4*window-50p} {8*window})

xffe inp inn outp outn tap0 tap1 tap2 tap3 dly0 dly1 dly2 vbn_ffe vcm_ffe vdd 0 ffe

* four slicer inputs with their wiring
cslp outp 0 40f
csln outn 0 40f

.csparam vsup={vdd}
.csparam lead={lead}
.csparam guard={guard}
.csparam period={period}
.csparam window={window}
.csparam tstop={lead+8*window}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vectors made before the first analysis live in the constant plot and survive every analysis
* codes change through alter on the code sources, which keeps the loaded models
let hr = vector(8)
let ratio = vector(16)
let level = 0
let tapcode = 0
let dlycode = 0
let h0r = 1
let h0i = 0
let main_gain = 0
let chain_gain = 0
let value = 0
let best = 0
let out_cm_tap0_v = 0
let hr_dummy_tail_v = 0
let hr_dummy_load_v = 0
let tap_047 = 0
let tap_035 = 0

* tap code 0: output common mode and the dummy tail, which carries all its current here
op
let out_cm_tap0_v = (v(outp) + v(outn))/2
let hr_dummy_tail_v = v(xffe.xsum.te) - v(xffe.xsum.se3) - @m.xffe.xsum.xmf3.msky130_fd_pr__nfet_01v8[vdsat]
let hr[0] = v(outp) - v(xffe.xsum.te) - @m.xffe.xsum.xmea.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[1] = v(outn) - v(xffe.xsum.te) - @m.xffe.xsum.xmeb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_dummy_load_v = vecmin(hr[0,1])

* tap code 15
let level = vsup
alter vt0 dc = $&level
alter vt1 dc = $&level
alter vt2 dc = $&level
alter vt3 dc = $&level
op
let idd_ma = -i(vdd)*1000
let bias_idd_ma = -i(vddb)*1000
let ffe_in_cm_v = (v(xffe.xp) + v(xffe.xn))/2
let out_cm_tap15_v = (v(outp) + v(outn))/2
let out_cm_v = max(out_cm_tap0_v, out_cm_tap15_v)
let out_cm_shift_mv = abs(out_cm_tap0_v - out_cm_tap15_v)*1000
let out_cm_room_v = vsup - out_cm_v
echo "idd_ma = $&idd_ma"
echo "bias_idd_ma = $&bias_idd_ma"
echo "ffe_in_cm_v = $&ffe_in_cm_v"
echo "out_cm_tap0_v = $&out_cm_tap0_v"
echo "out_cm_tap15_v = $&out_cm_tap15_v"
echo "out_cm_v = $&out_cm_v"
echo "out_cm_shift_mv = $&out_cm_shift_mv"
echo "out_cm_room_v = $&out_cm_room_v"

* headroom, vds - vdsat of each tail and of the input devices under each load
* stage 1 has the lowest input common mode, stage 2 the lowest input-device vds
let hr_b1 = v(xffe.xb1.tail) - @m.xffe.xb1.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hr_b2 = v(xffe.xb2.tail) - @m.xffe.xb2.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hr_buf_tail_v = min(hr_b1, hr_b2)
let hr[0] = v(xffe.d1p) - v(xffe.xb1.sn) - @m.xffe.xb1.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[1] = v(xffe.d1n) - v(xffe.xb1.sp) - @m.xffe.xb1.xmip.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[2] = v(xffe.d2p) - v(xffe.xb2.sn) - @m.xffe.xb2.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr[3] = v(xffe.d2n) - v(xffe.xb2.sp) - @m.xffe.xb2.xmip.msky130_fd_pr__nfet_01v8_lvt[vdsat]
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
echo "hr_dummy_tail_v = $&hr_dummy_tail_v"
echo "hr_dummy_load_v = $&hr_dummy_load_v"

* tap sweep at 20 mhz, delay code 3; alpha*g is one less the gain against tap code 0
* the real part of the ratio keeps the sign of alpha*g
let level = vsup
alter vd0 dc = $&level
alter vd1 dc = $&level
while tapcode < 16
  let level = vsup*(tapcode - 2*floor(tapcode/2))
  alter vt0 dc = $&level
  let level = vsup*(floor(tapcode/2) - 2*floor(tapcode/4))
  alter vt1 dc = $&level
  let level = vsup*(floor(tapcode/4) - 2*floor(tapcode/8))
  alter vt2 dc = $&level
  let level = vsup*floor(tapcode/8)
  alter vt3 dc = $&level
  ac lin 3 10meg 30meg
  let h = v(outp) - v(outn)
  if tapcode = 0
    let h0r = real(h[1])
    let h0i = imag(h[1])
    let main_gain = mag(h[1]/(v(xffe.xp)[1] - v(xffe.xn)[1]))
  end
  let ratio[tapcode] = (real(h[1])*h0r + imag(h[1])*h0i)/(h0r^2 + h0i^2)
  let tapcode = tapcode + 1
end
let hchain = (v(xffe.dp) - v(xffe.dn))/(v(xffe.xp) - v(xffe.xn))
let chain_gain = mag(hchain[1])
let alpha_g = 1 - ratio
let alpha_g_top = alpha_g[15]

let distance = abs(alpha_g - 0.47)
let best = distance[0]
let tapcode = 1
while tapcode < 16
  if distance[tapcode] < best
    let best = distance[tapcode]
    let tap_047 = tapcode
  end
  let tapcode = tapcode + 1
end
let alpha_g_047 = alpha_g[tap_047]

let distance = abs(alpha_g - 0.35)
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

echo "alpha_g_top = $&alpha_g_top"
echo "tap_047 = $&tap_047"
echo "alpha_g_047 = $&alpha_g_047"
echo "tap_035 = $&tap_035"
echo "alpha_g_035 = $&alpha_g_035"
echo "main_gain = $&main_gain"
echo "chain_gain = $&chain_gain"

* every delay code at tap code 15 and at the tap code nearest alpha*g = 0.47
* the delay is the chain's phase delay at 1 ghz, the loss is against its own 20 mhz gain
* index 1 is 20 mhz, twenty times the ac-coupling corner, and index 99 is 1 ghz
while dlycode < 8
  let level = vsup*(dlycode - 2*floor(dlycode/2))
  alter vd0 dc = $&level
  let level = vsup*(floor(dlycode/2) - 2*floor(dlycode/4))
  alter vd1 dc = $&level
  let level = vsup*floor(dlycode/4)
  alter vd2 dc = $&level

  let level = vsup
  alter vt0 dc = $&level
  alter vt1 dc = $&level
  alter vt2 dc = $&level
  alter vt3 dc = $&level
  ac lin 101 10meg 1.01g
  let hchain = (v(xffe.dp) - v(xffe.dn))/(v(xffe.xp) - v(xffe.xn))
  let phase = cph(hchain)
  let value = -phase[99]/(2*pi*1e9)*1e12
  echo "delay_ac_ps_code$&dlycode = $&value"
  let value = 20*log10(mag(hchain[1])/mag(hchain[99]))
  echo "chain_loss_db_code$&dlycode = $&value"
  let h = v(outp) - v(outn)
  let value = 20*log10(mag(h[99])/mag(h[1]))
  echo "boost_db_code$&dlycode = $&value"

  let level = vsup*(tap_047 - 2*floor(tap_047/2))
  alter vt0 dc = $&level
  let level = vsup*(floor(tap_047/2) - 2*floor(tap_047/4))
  alter vt1 dc = $&level
  let level = vsup*(floor(tap_047/4) - 2*floor(tap_047/8))
  alter vt2 dc = $&level
  let level = vsup*floor(tap_047/8)
  alter vt3 dc = $&level
  ac lin 101 10meg 1.01g
  let h = v(outp) - v(outn)
  let value = 20*log10(mag(h[99])/mag(h[1]))
  echo "boost_047_db_code$&dlycode = $&value"
  let dlycode = dlycode + 1
end

* summer bandwidth, main path from the ffe_acc output at tap code 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
ac dec 50 10meg 20g
let hmain = mag((v(outp) - v(outn))/(v(xffe.xp) - v(xffe.xn)))
let hnorm = hmain/hmain[0]
meas ac summer_pole_hz when hnorm=0.7071 fall=1

* large-signal delay at tap code 15, read by benches/ffe_delay.py
* the code sources go back to their pulses, which step the code once a window
let level = vsup
alter vt0 dc = $&level
alter vt1 dc = $&level
alter vt2 dc = $&level
alter vt3 dc = $&level
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
save v(xffe.xp) v(xffe.xn) v(xffe.dp) v(xffe.dn)
tran 20p $&tstop 0 20p
wrdata ffe_delay_wave.txt v(xffe.xp) v(xffe.xn) v(xffe.dp) v(xffe.dn)
echo "lead = $&lead" > ffe_delay_timing.txt
echo "guard = $&guard" >> ffe_delay_timing.txt
echo "period = $&period" >> ffe_delay_timing.txt
echo "window = $&window" >> ffe_delay_timing.txt
echo "codes = 8" >> ffe_delay_timing.txt
.endc
.end
