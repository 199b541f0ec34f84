frontend bench: photodiode, bond wire, pad, tia pair into the ffe input load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/pad_esd.sp
.include circuits/accap.sp
.include circuits/tia.sp
.include circuits/tia_dummy.sp
.include circuits/frontend.sp
* signoff supplies vdd and the temperature, so a standalone run must add .param vdd and .temp

vdd vdd 0 {vdd}
xdut pad outp outn vdd 0 frontend

* photodiode: 300 uA mean, a 127-bit prbs7 of 100/500 uA at 2 Gb/s with 30 ps edges
vbias bias 0 3.3
rcathode bias cathode 2k
cdecouple cathode 0 1n
ipd cathode anode dc 300u ac 1 pwl(
+ 0n 300u 1n 300u 1.03n 100u 4n 100u 4.03n 500u 4.5n 500u 4.53n 100u 7n 100u 7.03n 500u 8n
+ 500u 8.03n 100u 10n 100u 10.03n 500u 10.5n 500u 10.53n 100u 11n 100u 11.03n 500u 11.5n 500u
+ 11.53n 100u 13n 100u 13.03n 500u 15n 500u 15.03n 100u 16n 100u 16.03n 500u 16.5n 500u 16.53n
+ 100u 18n 100u 18.03n 500u 18.5n 500u 18.53n 100u 19n 100u 19.03n 500u 20n 500u 20.03n 100u
+ 21n 100u 21.03n 500u 22.5n 500u 22.53n 100u 23n 100u 23.03n 500u 23.5n 500u 23.53n 100u 24n
+ 100u 24.03n 500u 24.5n 500u 24.53n 100u 25.5n 100u 25.53n 500u 28n 500u 28.03n 100u 28.5n
+ 100u 28.53n 500u 29n 500u 29.03n 100u 31n 100u 31.03n 500u 32.5n 500u 32.53n 100u 34n 100u
+ 34.03n 500u 34.5n 500u 34.53n 100u 35.5n 100u 35.53n 500u 36n 500u 36.03n 100u 37n 100u
+ 37.03n 500u 38n 500u 38.03n 100u 38.5n 100u 38.53n 500u 39.5n 500u 39.53n 100u 40n 100u
+ 40.03n 500u 40.5n 500u 40.53n 100u 41n 100u 41.03n 500u 42n 500u 42.03n 100u 42.5n 100u
+ 42.53n 500u 44.5n 500u 44.53n 100u 45n 100u 45.03n 500u 46n 500u 46.03n 100u 47.5n 100u
+ 47.53n 500u 48.5n 500u 48.53n 100u 49n 100u 49.03n 500u 49.5n 500u 49.53n 100u 50.5n 100u
+ 50.53n 500u 51n 500u 51.03n 100u 51.5n 100u 51.53n 500u 53n 500u 53.03n 100u 53.5n 100u
+ 53.53n 500u 55n 500u 55.03n 100u 56n 100u 56.03n 500u 57n 500u 57.03n 100u 58n 100u 58.03n
+ 500u 58.5n 500u 58.53n 100u 59n 100u 59.03n 500u 59.5n 500u 59.53n 100u 60n 100u 60.03n 500u
+ 60.5n 500u 60.53n 100u 61n 100u 61.03n 500u 64.5n 500u
+ )
cpd anode cathode 61f
ranode anode 0 2k
lbond anode pad 0.4n

* ffe input estimate: 2 pF coupling mim, its plate parasitic, 64 fF of first-stage input, 1 MHz bias
xcp outp ffep sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcn outn ffen sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cplatep outp 0 25f
cplaten outn 0 25f
cgatep ffep 0 64f
cgaten ffen 0 64f
rbiasp ffep vcm 80k
rbiasn ffen vcm 80k
vcm vcm 0 1.05

.control
set num_threads=1

op
let pad_v = v(pad)
let tia_out_cm_v = v(outp)
let tia_in_v = v(xdut.in)
let ffe_in_cm_v = v(ffep)
let idd_ma = -i(vdd) * 1000
print pad_v tia_out_cm_v tia_in_v ffe_in_cm_v idd_ma

ac dec 40 100k 20g
let zdiff = abs(v(outp) - v(outn))
let zdiff_db = db(zdiff)
meas ac zt_ohm find zdiff at=10meg
let zt_db = db(zt_ohm)
let corner_db = zt_db - 3
meas ac bw_hz when zdiff_db=corner_db fall=last
meas ac peak_ohm max zdiff
let bw_ghz = bw_hz / 1e9
let peaking_db = db(peak_ohm / zt_ohm)
print zt_ohm bw_ghz peaking_db
set zt_keep = "$&zt_ohm"

* integrate to 2 GHz and refer to the mid-band transimpedance
noise v(outp, outn) ipd dec 20 1k 2g
setplot noise2
let in_noise_ua = onoise_total / $zt_keep * 1e6
print in_noise_ua

* hold the step to 2 ps, because the edge overshoot reads 3% high at 5 ps
tran 2p 65n 0 2p
let vdiff = v(outp) - v(outn)
meas tran diff_max max vdiff from=3n to=64.5n
meas tran diff_min min vdiff from=3n to=64.5n
let swing_mv = (diff_max - diff_min) * 1000
print swing_mv
.endc
.end
