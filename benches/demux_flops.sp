boulder-rx demultiplexer flip-flop: setup and hold need by bisection
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/tspc_dff.sp
.include circuits/ckinv.sp

.subckt benchinv a y vdd vss wn=0.84 wp=1.68
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* setup and hold characterisation, one flop and clock buffer per case, clock edges at 0.5n and 1.5n;
* a deck of its own, because inside the demultiplexer run's circuit each of its transients
* cost 6 s at tt against a fraction of a second here
vddc vddc 0 {vdd}
vtc tc 0 pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
xkc tc kc vddc 0 benchinv wn=2 wp=4
xcksr kc cksr vddc 0 ckinv
xcksf kc cksf vddc 0 ckinv
xckhr kc ckhr vddc 0 ckinv
xckhf kc ckhf vddc 0 ckinv
* three more flop clock pins on each buffer, as on ckdl and ckdbl
ccksr cksr 0 18f
ccksf cksf 0 18f
cckhr ckhr 0 18f
cckhf ckhf 0 18f
vsr ssr 0 pulse({vdd} 0 1.23n 40p 40p 10n 20n)
vsf ssf 0 pulse(0 {vdd} 1.23n 40p 40p 10n 20n)
vhr shr 0 pulse({vdd} 0 1.73n 40p 40p 10n 20n)
vhf shf 0 pulse(0 {vdd} 1.73n 40p 40p 10n 20n)
xisr ssr dsr vddc 0 benchinv
xisf ssf dsf vddc 0 benchinv
xihr shr dhr vddc 0 benchinv
xihf shf dhf vddc 0 benchinv
xcsr dsr cksr qsr vddc 0 tspc_dff
xcsf dsf cksf qsf vddc 0 tspc_dff
xchr dhr ckhr qhr vddc 0 tspc_dff
xchf dhf ckhf qhf vddc 0 tspc_dff

.control
set num_threads=1
option klu noinit noopiter
save v(ckhf) v(ckhr) v(cksf) v(cksr) v(dhf) v(dhr) v(dsf) v(dsr) v(qhf) v(qhr) v(qsf) v(qsr) v(vddc)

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
let vh = v(vddc)

* flop setup and hold need, by bisection on the data edge; lo fails and hi passes.
let lsr = -160e-12
let hsr = 160e-12
let lsf = -160e-12
let hsf = 160e-12
let lhr = -160e-12
let hhr = 160e-12
let lhf = -160e-12
let hhf = 160e-12
while step lt 6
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
  tran 10p 2.47n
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
tran 10p 2.47n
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
tran 10p 2.47n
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
.endc
.end
