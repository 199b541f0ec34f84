boulder-rx whole-path offset: trim search through the tia pair, the ffe and the slicer with the light unmodulated
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/pad_esd.sp
.include circuits/accap.sp
.include circuits/tia.sp
.include circuits/tia_dummy.sp
.include circuits/frontend.sp
.include circuits/bias.sp
.include circuits/ffe_acc.sp
.include circuits/ffe_buf.sp
.include circuits/ffe_sum.sp
.include circuits/ffe.sp
.include circuits/slicer.sp

* supplies and reference, the slicer on its own source
vdd vdd 0 {vdd}
vsl vdds 0 {vdd}
iref vdd ibias 20u
xbias ibias vbn vbn_ffe vcm_ffe vdd 0 bias

* photodiode at the mean photocurrent with the light unmodulated, bond wire and pad
vpd bias 0 3.3
rcathode bias cathode 2k
cdecouple cathode 0 1n
ipd cathode anode dc 300u
cpd anode cathode 61f
ranode anode 0 2k
rbond anode wire 0.1
lbond wire pad 0.4n
rdamp wire pad 200

* tia pair, and the ffe with the replica on its positive input as in the slice
xfe pad tia_main tia_rep vdd 0 frontend
vt0 tap0 0 {vdd}
vt1 tap1 0 {vdd}
vt2 tap2 0 {vdd}
vt3 tap3 0 {vdd}
vd0 dly0 0 {vdd}
vd1 dly1 0 {vdd}
vd2 dly2 0 0
xffe tia_rep tia_main inp inn tap0 tap1 tap2 tap3 dly0 dly1 dly2 vbn_ffe vcm_ffe vdd 0 ffe

* a start near the typical operating point, which saves most of the operating-point
* iterations that every decision's transient would spend in gmin stepping. The bias core
* and the trim gates are included because plain iteration fails on them at the larger
* trim codes and, in some mismatch samples, at every operating point.
.nodeset v(vbn)=0.83 v(vbn_ffe)=0.8 v(vcm_ffe)=1.35 v(tia_main)=0.85 v(tia_rep)=0.85 v(inp)=1.53 v(inn)=1.53
+ v(xbias.vn)=0.73 v(xbias.vx)=0.53 v(xbias.x1)=0.3 v(xbias.x2)=0.3 v(xbias.vc)=1.0 v(xdut.tp)=1.68 v(xdut.tn)=1.68

* three more slicer inputs and wire
cslp inp 0 30f
csln inn 0 30f

* probe current between the ffe outputs, zero during the trim search
iprobe inn inp pulse(0 0 0 20p 20p 10n 20n)

* clock through a driver sized like the last two stages of cml2cmos, rising near 0.1n + k ns
vck ckin 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
rck ckin cks 100
xc3p ck3 cks vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3n ck3 cks 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4p clk ck3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc4n clk ck3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwck clk 0 10f

* offset code
voff0 off0 0 0
voff1 off1 0 0
voff2 off2 0 0
voff3 off3 0 0
voff4 off4 0 0
voff5 off5 0 0
voff6 off6 0 0

xdut inp inn clk q qb off0 off1 off2 off3 off4 off5 off6 vbn vdds 0 slicer

* retiming flop input and wire, the demultiplexer's clock inverter on clk
cq q 0 5f
cwqb qb 0 2f
cckl clk 0 5f

.control
set num_threads=1
* decisions run with a 10 ps maximum step, because at 20 ps the threshold of a
* mismatched slicer moves by up to 5 mV
option klu noinit

* vectors made before the first analysis live in the constant plot
let vs = 0
let rd = 0
let value = 0
let tapbit = 0
let code = 0
let cu = 0
let weight = 0
let lvl = 0
let lo = 0
let hi = 0
let winlo = 0
let winhi = 0
let step = 0
let vid = 0
let amps = 0
let condamps = 0
let one = 0
let u = 0
let trial = 0
let bitweight = 0
let high = 0
let low = 0
let last = 0
let known = 0

* what reaches the slicer: the tia pair's own offset stops at the coupling capacitors
op
let vs = v(vdd)
let high = 0.9*vs
let low = 0.1*vs
let value = 1e3*(v(tia_rep) - v(tia_main))
echo "tia_offset_mv = $&value"
let value = 1e3*(v(xffe.xp) - v(xffe.xn))
echo "ffe_input_offset_mv = $&value"
let value = (v(inp) + v(inn))/2
echo "slicer_input_cm_v = $&value"
let value = v(vbn_ffe)
echo "vbn_ffe_v = $&value"
destroy all
echo "start" > trim.txt

* trim search at the top and the bottom tap code, as the logic runs it: u = code + 64,
* most significant bit first, a bit kept where the slicer decides one. Each decision is
* the second of two clock cycles, the first 50 mV below the input.
foreach tapcode 15 0
  set label = top
  let tapbit = vs
  if $tapcode eq 0
    set label = bottom
    let tapbit = 0
  end
  foreach bit 0 1 2 3
    alter vt$bit dc = $&tapbit
  end
  alter @iprobe[pulse] = [ 0 0 0 2e-11 2e-11 1e-8 2e-8 ]
  delete all
  op
  let value = 1e3*(v(inp) - v(inn))
  echo "ffe_offset_{$label}_mv = $&value"
  let vid = v(inp) - v(inn)
  alter @iprobe[pulse] = [ 20e-6 20e-6 0 2e-11 2e-11 1e-8 2e-8 ]
  op
  let rd = (v(inp) - v(inn) - vid)/20e-6
  destroy all
  if rd le 100
    echo error: the probe does not move the slicer input
    quit 1
  end
  let condamps = -50e-3/rd
  alter @iprobe[pulse] = [ $&condamps 0 0.6e-9 2e-11 2e-11 1e-8 2e-8 ]

  * a decision stops early once, in the second cycle, sp and q (or sn and qb) are above
  * 90 % of the supply and the other two below 10 %. The strongarm has then regenerated
  * and the sr latch holds until the clock falls, so q and qb read as at the end; a slow
  * or metastable decision still runs to the end. No stop is taken at the last time
  * points, because a stop on the final point leaves its pause pending and halts the
  * next transient at its first point.
  * The stops and the saved vectors are cleared before every operating point, which
  * has no time vector.
  save q qb xdut.sp xdut.sn
  stop when time > 1e-9 when time < 1.49e-9 when v(xdut.sp) > $&high when v(xdut.sn) < $&low when v(q) > $&high when v(qb) < $&low
  stop when time > 1e-9 when time < 1.49e-9 when v(xdut.sn) > $&high when v(xdut.sp) < $&low when v(qb) > $&high when v(q) < $&low

  let u = 0
  let bitweight = 64
  while bitweight ge 0.5
    let trial = u + bitweight
    if bitweight lt 1
      let trial = u
    end
    let code = trial - 64
    let cu = code + 128*(code lt 0)
    let weight = 1
    foreach bit 0 1 2 3 4 5 6
      let lvl = vs*(floor(cu/weight) - 2*floor(cu/(2*weight)))
      alter voff$bit dc = $&lvl
      let weight = 2*weight
    end
    * the final code is one that a trial kept, so it decided one there already; only the
    * bottom rail, which no trial reaches, is decided anew
    if (bitweight lt 1) & (u gt 0)
      let one = 1
    else
      tran 10p 1.5n 0 10p
      let last = length(time) - 1
      if last lt 100
        echo error: a decision ended before its second clock cycle
        quit 1
      end
      let one = v(q)[last] gt v(qb)[last]
      destroy all
    end
    if bitweight lt 1
      echo "final $label $&trial $&one" >> trim.txt
    else
      echo "trial $label $&trial $&one" >> trim.txt
      if one
        let u = trial
      end
    end
    let bitweight = bitweight/2
  end

  * residual at the trained code as the probe voltage that turns the slicer, on the
  * side of zero that the final decision gives, in 1 mV steps that straddle zero
  let winlo = -1e-3
  let winhi = 7e-3
  if one
    let winlo = -7e-3
    let winhi = 1e-3
  end
  let lo = winlo
  let hi = winhi
  let step = 0
  let known = one
  while step lt 3
    let vid = (lo + hi)/2
    * a probe of zero repeats the final decision of the search
    let one = known
    if abs(vid) gt 1e-12
      let amps = vid/rd
      let condamps = (vid - 50e-3)/rd
      alter @iprobe[pulse] = [ $&condamps $&amps 0.6e-9 2e-11 2e-11 1e-8 2e-8 ]
      tran 10p 1.5n 0 10p
      let last = length(time) - 1
      if last lt 100
        echo error: a decision ended before its second clock cycle
        quit 1
      end
      let one = v(q)[last] gt v(qb)[last]
      destroy all
    end
    if one
      let hi = vid
    else
      let lo = vid
    end
    let step = step + 1
  end
  echo "threshold $label $&code $&lo $&hi $&winlo $&winhi" >> trim.txt
end
quit 0
.endc
.end
