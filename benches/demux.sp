demux timing and function at 2 Gb/s
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include circuits/tspc_dff.sp
.include circuits/tspc_div2.sp
.include circuits/ckinv.sp
.include circuits/demux.sp

vdd vdd 0 {vdd}

.subckt benchinv a y vdd vss wn=0.84 wp=1.68
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* ckd and ckdb from trapezoids through inverter pairs, started by alter after the characterisation
vtd td 0 pulse(0 0 0.48n 40p 40p 460p 1n)
vtdb tdb 0 pulse(0 0 0.48n 40p 40p 460p 1n)
xkd1 td kd1 vdd 0 benchinv wn=1 wp=2
xkd2 kd1 ckd vdd 0 benchinv wn=2 wp=4
xkb1 tdb kb1 vdd 0 benchinv wn=1 wp=2
xkb2 kb1 ckdb vdd 0 benchinv wn=2 wp=4

* sr latch outputs, prbs7 (x^7+x^6+1, seed all ones) as data d(n) decided at 0.535n + n*0.5n,
* the edge sample before d(n) is prbs7 bit n+50; every output changes 350 ps after its decision
vs_de s_de 0 pwl(
+ 0 {vdd} 3.855n {vdd} 3.895n 0 4.855n 0 4.895n {vdd} 6.855n {vdd}
+ 6.895n 0 7.855n 0 7.895n {vdd} 9.855n {vdd} 9.895n 0 11.855n 0
+ 11.895n {vdd} 12.855n {vdd} 12.895n 0 14.855n 0 14.895n {vdd} 15.855n {vdd}
+ 15.895n 0 16.855n 0 16.895n {vdd} 17.855n {vdd} 17.895n 0 19.855n 0
+ 19.895n {vdd} 20.855n {vdd} 20.895n 0 24.855n 0 24.895n {vdd} 25.855n {vdd}
+ 25.895n 0 27.855n 0 27.895n {vdd} 30.855n {vdd} 30.895n 0 32.855n 0
+ 32.895n {vdd} 33.855n {vdd} 33.895n 0 34.855n 0 34.895n {vdd} 36.855n {vdd}
+ 36.895n 0 37.855n 0 37.895n {vdd} 38.855n {vdd} 38.895n 0 41.855n 0
+ 41.895n {vdd} 42.855n {vdd} 42.895n 0 45.855n 0 45.895n {vdd} 47.855n {vdd}
+ 47.895n 0 49.855n 0 49.895n {vdd} 51.855n {vdd} 51.895n 0 52.855n 0
+ 52.895n {vdd} 53.855n {vdd} 53.895n 0 54.855n 0 54.895n {vdd} 55.855n {vdd}
+ 55.895n 0 56.855n 0 56.895n {vdd} 57.855n {vdd} 57.895n 0 64.855n 0
+ 64.895n {vdd} 70.855n {vdd} 70.895n 0 71.855n 0 71.895n {vdd} 76.855n {vdd}
+ 76.895n 0 78.855n 0 78.895n {vdd} 82.855n {vdd} 82.895n 0 83.855n 0
+ 83.895n {vdd}
+ )
vs_do s_do 0 pwl(
+ 0 {vdd} 7.355n {vdd} 7.395n 0 8.355n 0 8.395n {vdd} 13.355n {vdd}
+ 13.395n 0 15.355n 0 15.395n {vdd} 19.355n {vdd} 19.395n 0 20.355n 0
+ 20.395n {vdd} 21.355n {vdd} 21.395n 0 22.355n 0 22.395n {vdd} 25.355n {vdd}
+ 25.395n 0 29.355n 0 29.395n {vdd} 31.355n {vdd} 31.395n 0 32.355n 0
+ 32.395n {vdd} 35.355n {vdd} 35.395n 0 36.355n 0 36.395n {vdd} 37.355n {vdd}
+ 37.395n 0 39.355n 0 39.395n {vdd} 41.355n {vdd} 41.395n 0 44.355n 0
+ 44.395n {vdd} 45.355n {vdd} 45.395n 0 46.355n 0 46.395n {vdd} 47.355n {vdd}
+ 47.395n 0 48.355n 0 48.395n {vdd} 50.355n {vdd} 50.395n 0 55.355n 0
+ 55.395n {vdd} 56.355n {vdd} 56.395n 0 57.355n 0 57.395n {vdd} 61.355n {vdd}
+ 61.395n 0 64.355n 0 64.395n {vdd} 67.355n {vdd} 67.395n 0 68.355n 0
+ 68.395n {vdd} 70.355n {vdd} 70.395n 0 71.355n 0 71.395n {vdd} 73.355n {vdd}
+ 73.395n 0 75.355n 0 75.395n {vdd} 76.355n {vdd} 76.395n 0 78.355n 0
+ 78.395n {vdd} 79.355n {vdd} 79.395n 0 80.355n 0 80.395n {vdd} 81.355n {vdd}
+ 81.395n 0 83.355n 0 83.395n {vdd} 84.355n {vdd} 84.395n 0
+ )
vs_ee s_ee 0 pwl(
+ 0 {vdd} 1.105n {vdd} 1.145n 0 4.105n 0 4.145n {vdd} 6.105n {vdd}
+ 6.145n 0 7.105n 0 7.145n {vdd} 10.105n {vdd} 10.145n 0 11.105n 0
+ 11.145n {vdd} 12.105n {vdd} 12.145n 0 14.105n 0 14.145n {vdd} 16.105n {vdd}
+ 16.145n 0 19.105n 0 19.145n {vdd} 20.105n {vdd} 20.145n 0 21.105n 0
+ 21.145n {vdd} 22.105n {vdd} 22.145n 0 23.105n 0 23.145n {vdd} 25.105n {vdd}
+ 25.145n 0 30.105n 0 30.145n {vdd} 31.105n {vdd} 31.145n 0 32.105n 0
+ 32.145n {vdd} 36.105n {vdd} 36.145n 0 39.105n 0 39.145n {vdd} 42.105n {vdd}
+ 42.145n 0 43.105n 0 43.145n {vdd} 45.105n {vdd} 45.145n 0 46.105n 0
+ 46.145n {vdd} 48.105n {vdd} 48.145n 0 50.105n 0 50.145n {vdd} 51.105n {vdd}
+ 51.145n 0 53.105n 0 53.145n {vdd} 54.105n {vdd} 54.145n 0 55.105n 0
+ 55.145n {vdd} 56.105n {vdd} 56.145n 0 58.105n 0 58.145n {vdd} 59.105n {vdd}
+ 59.145n 0 63.105n 0 63.145n {vdd} 64.105n {vdd} 64.145n 0 66.105n 0
+ 66.145n {vdd} 69.105n {vdd} 69.145n 0 71.105n 0 71.145n {vdd} 72.105n {vdd}
+ 72.145n 0 73.105n 0 73.145n {vdd} 75.105n {vdd} 75.145n 0 76.105n 0
+ 76.145n {vdd} 77.105n {vdd} 77.145n 0 80.105n 0 80.145n {vdd} 81.105n {vdd}
+ 81.145n 0 84.105n 0 84.145n {vdd}
+ )
vs_eo s_eo 0 pwl(
+ 0 {vdd} 0.605n {vdd} 0.645n 0 2.605n 0 2.645n {vdd} 5.605n {vdd}
+ 5.645n 0 7.605n 0 7.645n {vdd} 8.605n {vdd} 8.645n 0 9.605n 0
+ 9.645n {vdd} 11.605n {vdd} 11.645n 0 12.605n 0 12.645n {vdd} 13.605n {vdd}
+ 13.645n 0 16.605n 0 16.645n {vdd} 17.605n {vdd} 17.645n 0 20.605n 0
+ 20.645n {vdd} 22.605n {vdd} 22.645n 0 24.605n 0 24.645n {vdd} 26.605n {vdd}
+ 26.645n 0 27.605n 0 27.645n {vdd} 28.605n {vdd} 28.645n 0 29.605n 0
+ 29.645n {vdd} 30.605n {vdd} 30.645n 0 31.605n 0 31.645n {vdd} 32.605n {vdd}
+ 32.645n 0 39.605n 0 39.645n {vdd} 45.605n {vdd} 45.645n 0 46.605n 0
+ 46.645n {vdd} 51.605n {vdd} 51.645n 0 53.605n 0 53.645n {vdd} 57.605n {vdd}
+ 57.645n 0 58.605n 0 58.645n {vdd} 59.605n {vdd} 59.645n 0 60.605n 0
+ 60.645n {vdd} 63.605n {vdd} 63.645n 0 67.605n 0 67.645n {vdd} 69.605n {vdd}
+ 69.645n 0 70.605n 0 70.645n {vdd} 73.605n {vdd} 73.645n 0 74.605n 0
+ 74.645n {vdd} 75.605n {vdd} 75.645n 0 77.605n 0 77.645n {vdd} 79.605n {vdd}
+ 79.645n 0 82.605n 0 82.645n {vdd} 83.605n {vdd} 83.645n 0
+ )
xqde s_de q_de vdd 0 benchinv
xqdo s_do q_do vdd 0 benchinv
xqee s_ee q_ee vdd 0 benchinv
xqeo s_eo q_eo vdd 0 benchinv
cqde q_de 0 10f
cqdo q_do 0 10f
cqee q_ee 0 10f
cqeo q_eo 0 10f

xdut q_de q_do q_ee q_eo ckd ckdb d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk_div4 vdd 0 demux
cdiv clk_div4 0 50f
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f
cd7 d7 0 10f
ce0 e0 0 10f
ce1 e1 0 10f
ce2 e2 0 10f
ce3 e3 0 10f
ce4 e4 0 10f
ce5 e5 0 10f
ce6 e6 0 10f
ce7 e7 0 10f

* setup and hold characterisation, one flop and clock buffer per case, clock edges at 0.5n and 1.5n
vtc tc 0 pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
xkc tc kc vdd 0 benchinv wn=2 wp=4
xcksr kc cksr vdd 0 ckinv
xcksf kc cksf vdd 0 ckinv
xckhr kc ckhr vdd 0 ckinv
xckhf kc ckhf vdd 0 ckinv
* three more flop clock pins on each buffer, as on ckdl and ckdbl
ccksr cksr 0 18f
ccksf cksf 0 18f
cckhr ckhr 0 18f
cckhf ckhf 0 18f
vsr ssr 0 pulse({vdd} 0 1.23n 40p 40p 10n 20n)
vsf ssf 0 pulse(0 {vdd} 1.23n 40p 40p 10n 20n)
vhr shr 0 pulse({vdd} 0 1.73n 40p 40p 10n 20n)
vhf shf 0 pulse(0 {vdd} 1.73n 40p 40p 10n 20n)
xisr ssr dsr vdd 0 benchinv
xisf ssf dsf vdd 0 benchinv
xihr shr dhr vdd 0 benchinv
xihf shf dhf vdd 0 benchinv
xcsr dsr cksr qsr vdd 0 tspc_dff
xcsf dsf cksf qsf vdd 0 tspc_dff
xchr dhr ckhr qhr vdd 0 tspc_dff
xchf dhf ckhf qhf vdd 0 tspc_dff

.control
set num_threads=1

* results live in the constant plot, so create them before the first run
let vh = 0
let half = 0
let edge = 0
let step = 0
let ta = 0
let tb = 0
let lsr = 0
let hsr = 0
let msr = 0
let reqsr = 0
let passsr = 0
let failsr = 0
let lsf = 0
let hsf = 0
let msf = 0
let reqsf = 0
let passsf = 0
let failsf = 0
let lhr = 0
let hhr = 0
let mhr = 0
let reqhr = 0
let passhr = 0
let failhr = 0
let lhf = 0
let hhf = 0
let mhf = 0
let reqhf = 0
let passhf = 0
let failhf = 0
op
let vh = v(vdd)

* bisection on the data edge, lo fails and hi passes
let lsr = -300e-12
let hsr = 300e-12
let lsf = -300e-12
let hsf = 300e-12
let lhr = -300e-12
let hhr = 300e-12
let lhf = -300e-12
let hhf = 300e-12
while step lt 10
  let msr = (lsr + hsr) / 2
  let msf = (lsf + hsf) / 2
  let mhr = (lhr + hhr) / 2
  let mhf = (lhf + hhf) / 2
  let edge = 1.48e-9 - (msr)
  alter @vsr[pulse] = [ $&vh 0 $&edge 40p 40p 10n 20n ]
  let edge = 1.48e-9 - (msf)
  alter @vsf[pulse] = [ 0 $&vh $&edge 40p 40p 10n 20n ]
  let edge = 1.48e-9 + (mhr)
  alter @vhr[pulse] = [ $&vh 0 $&edge 40p 40p 10n 20n ]
  let edge = 1.48e-9 + (mhf)
  alter @vhf[pulse] = [ 0 $&vh $&edge 40p 40p 10n 20n ]
  tran 2p 2.47n
  let half = vh / 2
  meas tran tksr when v(cksr)=$&half rise=2
  let ta = tksr + 300e-12
  let tb = tksr + 800e-12
  meas tran qasr find v(qsr) at=$&ta
  meas tran qbsr find v(qsr) at=$&tb
  meas tran tksf when v(cksf)=$&half rise=2
  let ta = tksf + 300e-12
  let tb = tksf + 800e-12
  meas tran qasf find v(qsf) at=$&ta
  meas tran qbsf find v(qsf) at=$&tb
  meas tran tkhr when v(ckhr)=$&half rise=2
  let ta = tkhr + 300e-12
  let tb = tkhr + 800e-12
  meas tran qahr find v(qhr) at=$&ta
  meas tran qbhr find v(qhr) at=$&tb
  meas tran tkhf when v(ckhf)=$&half rise=2
  let ta = tkhf + 300e-12
  let tb = tkhf + 800e-12
  meas tran qahf find v(qhf) at=$&ta
  meas tran qbhf find v(qhf) at=$&tb
  if (qasr gt 1.6 * half) & (qbsr gt 1.6 * half)
    let hsr = msr
  else
    let lsr = msr
  end
  if (qasf lt 0.4 * half) & (qbsf lt 0.4 * half)
    let hsf = msf
  else
    let lsf = msf
  end
  if (qahr lt 0.4 * half) & (qbhr lt 0.4 * half)
    let hhr = mhr
  else
    let lhr = mhr
  end
  if (qahf gt 1.6 * half) & (qbhf gt 1.6 * half)
    let hhf = mhf
  else
    let lhf = mhf
  end
  let step = step + 1
end

* check both ends 2 ps outside the bracket and take the spacing at the pins of the passing end
let edge = 1.48e-9 - (hsr + 2e-12)
alter @vsr[pulse] = [ $&vh 0 $&edge 40p 40p 10n 20n ]
let edge = 1.48e-9 - (hsf + 2e-12)
alter @vsf[pulse] = [ 0 $&vh $&edge 40p 40p 10n 20n ]
let edge = 1.48e-9 + (hhr + 2e-12)
alter @vhr[pulse] = [ $&vh 0 $&edge 40p 40p 10n 20n ]
let edge = 1.48e-9 + (hhf + 2e-12)
alter @vhf[pulse] = [ 0 $&vh $&edge 40p 40p 10n 20n ]
tran 2p 2.47n
let half = vh / 2
meas tran tksr when v(cksr)=$&half rise=2
let ta = tksr + 300e-12
let tb = tksr + 800e-12
meas tran qasr find v(qsr) at=$&ta
meas tran qbsr find v(qsr) at=$&tb
meas tran tksf when v(cksf)=$&half rise=2
let ta = tksf + 300e-12
let tb = tksf + 800e-12
meas tran qasf find v(qsf) at=$&ta
meas tran qbsf find v(qsf) at=$&tb
meas tran tkhr when v(ckhr)=$&half rise=2
let ta = tkhr + 300e-12
let tb = tkhr + 800e-12
meas tran qahr find v(qhr) at=$&ta
meas tran qbhr find v(qhr) at=$&tb
meas tran tkhf when v(ckhf)=$&half rise=2
let ta = tkhf + 300e-12
let tb = tkhf + 800e-12
meas tran qahf find v(qhf) at=$&ta
meas tran qbhf find v(qhf) at=$&tb
let passsr = (qasr gt 1.6 * half) & (qbsr gt 1.6 * half)
meas tran tdsr when v(dsr)=$&half cross=1
let reqsr = tksr - tdsr
let passsf = (qasf lt 0.4 * half) & (qbsf lt 0.4 * half)
meas tran tdsf when v(dsf)=$&half cross=1
let reqsf = tksf - tdsf
let passhr = (qahr lt 0.4 * half) & (qbhr lt 0.4 * half)
meas tran tdhr when v(dhr)=$&half cross=1
let reqhr = tdhr - tkhr
let passhf = (qahf gt 1.6 * half) & (qbhf gt 1.6 * half)
meas tran tdhf when v(dhf)=$&half cross=1
let reqhf = tdhf - tkhf
let edge = 1.48e-9 - (lsr - 2e-12)
alter @vsr[pulse] = [ $&vh 0 $&edge 40p 40p 10n 20n ]
let edge = 1.48e-9 - (lsf - 2e-12)
alter @vsf[pulse] = [ 0 $&vh $&edge 40p 40p 10n 20n ]
let edge = 1.48e-9 + (lhr - 2e-12)
alter @vhr[pulse] = [ $&vh 0 $&edge 40p 40p 10n 20n ]
let edge = 1.48e-9 + (lhf - 2e-12)
alter @vhf[pulse] = [ 0 $&vh $&edge 40p 40p 10n 20n ]
tran 2p 2.47n
let half = vh / 2
meas tran tksr when v(cksr)=$&half rise=2
let ta = tksr + 300e-12
let tb = tksr + 800e-12
meas tran qasr find v(qsr) at=$&ta
meas tran qbsr find v(qsr) at=$&tb
meas tran tksf when v(cksf)=$&half rise=2
let ta = tksf + 300e-12
let tb = tksf + 800e-12
meas tran qasf find v(qsf) at=$&ta
meas tran qbsf find v(qsf) at=$&tb
meas tran tkhr when v(ckhr)=$&half rise=2
let ta = tkhr + 300e-12
let tb = tkhr + 800e-12
meas tran qahr find v(qhr) at=$&ta
meas tran qbhr find v(qhr) at=$&tb
meas tran tkhf when v(ckhf)=$&half rise=2
let ta = tkhf + 300e-12
let tb = tkhf + 800e-12
meas tran qahf find v(qhf) at=$&ta
meas tran qbhf find v(qhf) at=$&tb
let failsr = (qasr gt 1.6 * half) & (qbsr gt 1.6 * half)
let failsf = (qasf lt 0.4 * half) & (qbsf lt 0.4 * half)
let failhr = (qahr lt 0.4 * half) & (qbhr lt 0.4 * half)
let failhf = (qahf gt 1.6 * half) & (qbhf gt 1.6 * half)
echo "setup_rise $&reqsr $&passsr $&failsr" > tspc_requirement.txt
echo "setup_fall $&reqsf $&passsf $&failsf" >> tspc_requirement.txt
echo "hold_rise $&reqhr $&passhr $&failhr" >> tspc_requirement.txt
echo "hold_fall $&reqhf $&passhf $&failhf" >> tspc_requirement.txt

* demux run
alter @vtd[pulse] = [ 0 $&vh 0.48n 40p 40p 460p 1n ]
alter @vtdb[pulse] = [ $&vh 0 0.48n 40p 40p 460p 1n ]
tran 10p 64n
set wr_singlescale
set wr_vecnames
wrdata demux_waves.txt v(vdd) v(ckd) v(ckdb) v(xdut.ckdl) v(xdut.ckdbl) v(xdut.c2) v(xdut.c2b) v(xdut.c4) v(xdut.c4b) v(clk_div4)
+ v(q_de) v(q_do) v(q_ee) v(q_eo) v(xdut.rdo) v(xdut.ree)
+ v(xdut.sde) v(xdut.sdo) v(xdut.see) v(xdut.seo) v(xdut.ade) v(xdut.ado) v(xdut.aee) v(xdut.aeo)
+ v(xdut.ude0) v(xdut.ude1) v(xdut.udo0) v(xdut.udo1) v(xdut.uee0) v(xdut.uee1) v(xdut.ueo0) v(xdut.ueo1)
+ v(xdut.bde0) v(xdut.bde1) v(xdut.bdo0) v(xdut.bdo1) v(xdut.bee0) v(xdut.bee1) v(xdut.beo0) v(xdut.beo1)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)
.endc
.end
