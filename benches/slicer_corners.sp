boulder-rx slicer at the ffe output: offset dac steps, reach, decision time and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/bias.sp
.include circuits/ffe_acc.sp
.include circuits/ffe_buf.sp
.include circuits/ffe_sum.sp
.include circuits/slicer.sp
.include circuits/ckinv.sp
.include circuits/tspc_dff.sp

* supplies and reference, the slicer on its own source for its current
vdd vdd 0 {vdd}
vsl vdds 0 {vdd}
iref vdd ibias 20u
xbias ibias vbn vbn_ffe vcm_ffe vdd 0 bias

* ffe summer at the top tap code behind the coupling network and one delay stage, fed
* from the tia outputs at their trip point. Every delay stage has the same output level,
* so one stands for the chain, and the slicer sees the ffe's own common mode and output
* resistance at this corner without the cost of the other stages.
vsp sp 0 0.8
vsn sn 0 0.8
rsp sp fip 400
rsn sn fin 400
vt0 tap0 0 {vdd}
vt1 tap1 0 {vdd}
vt2 tap2 0 {vdd}
vt3 tap3 0 {vdd}
vd0 dly0 0 {vdd}
vd1 dly1 0 {vdd}
vd2 dly2 0 0
xacc fip fin xp xn vcm_ffe vdd 0 ffe_acc
xdly xp xn dp dn dly0 dly1 dly2 vbn_ffe vdd 0 ffe_buf
xsum xp xn dp dn inp inn tap0 tap1 tap2 tap3 vbn_ffe vdd 0 ffe_sum

* a start near the typical operating point: without it the operating point of every
* decision fails plain iteration on the bias core, or on the trim gates at the larger
* codes, and falls back to gmin stepping
.nodeset v(xbias.vn)=0.73 v(xbias.vx)=0.53 v(xbias.x1)=0.3 v(xbias.x2)=0.3 v(xbias.vc)=1.0
+ v(vbn_ffe)=0.8 v(vbn)=0.83 v(dp)=1.64 v(dn)=1.64 v(inp)=1.53 v(inn)=1.53 v(xdut.tp)=1.68 v(xdut.tn)=1.68

* three more slicer inputs and wire
cslp inp 0 30f
csln inn 0 30f

* probe current between the ffe outputs, so the slicer sees the ffe's own source impedance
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

* retiming flop on the demultiplexer's local clock, three more flop clock pins there
xckl clk ckl vdd 0 ckinv
cckl ckl 0 18f
xff q ckl qr vdd 0 tspc_dff
cwqb qb 0 2f

.control
set num_threads=1
* decisions run with a 10 ps maximum step, because at 20 ps the threshold of a
* mismatched slicer moves by up to 5 mV
option klu noinit

* vectors made before the first analysis live in the constant plot; vector(n)
* holds 0 to n-1, so every entry used is set below
let vs = 0
let half = 0
let high = 0
let low = 0
let cm = 0
let cm0 = 0
let vid0 = 0
let rd = 0
let codes = vector(19)
let prior = vector(19)
let lows = vector(19)
let highs = vector(19)
let counts = vector(19)
let thr = vector(19)
let index = 0
let code = 0
let cu = 0
let weight = 0
let lvl = 0
let lo = 0
let hi = 0
let winlo = 0
let winhi = 0
let steps = 0
let step = 0
let vid = 0
let amps = 0
let condamps = 0
let one = 0
let rise = 0
let fall = 0
let vlow = 0
let vhigh = 0
let alow = 0
let ahigh = 0
let tdrise = 0
let tdfall = 0
let idd = 0
let last = 0
let below = 0
let above = 0

* code order 0, 1 to 8, -1 to -8 and the two ends, each searched from the
* threshold of the code before it
let codes[0] = 0
let lows[0] = -32e-3
let highs[0] = 32e-3
let counts[0] = 9
let index = 1
while index le 8
  let codes[index] = index
  let prior[index] = index - 1
  let lows[index] = -1.5e-3
  let highs[index] = 4.5e-3
  let counts[index] = 6
  let codes[index + 8] = -index
  let prior[index + 8] = index + 7
  let lows[index + 8] = -4.5e-3
  let highs[index + 8] = 1.5e-3
  let counts[index + 8] = 6
  let index = index + 1
end
let prior[9] = 0
let codes[17] = 63
let prior[17] = 8
let lows[17] = 0
let highs[17] = 0.3
let counts[17] = 9
let codes[18] = -64
let prior[18] = 16
let lows[18] = -0.3
let highs[18] = 0
let counts[18] = 9

* operating point, probe gain and the common mode at the bottom tap code
op
let vs = v(vdd)
let half = vs/2
let high = 0.9*vs
let low = 0.1*vs
let cm = (v(inp) + v(inn))/2
let vid0 = v(inp) - v(inn)
alter @iprobe[pulse] = [ 20e-6 20e-6 0 2e-11 2e-11 1e-8 2e-8 ]
op
let rd = (v(inp) - v(inn) - vid0)/20e-6
foreach bit 0 1 2 3
  alter vt$bit dc = 0
end
op
let cm0 = (v(inp) + v(inn))/2
foreach bit 0 1 2 3
  alter vt$bit dc = $&vs
end
destroy all
echo "input_cm_v = $&cm"
echo "input_cm_tap0_v = $&cm0"
echo "probe_ohm = $&rd"
if rd le 100
  echo error: the probe does not move the slicer input
  quit 1
end
echo "start" > slicer_corners.txt

* a decision stops early once, in the second cycle, sp and q (or sn and qb) are above
* 90 % of the supply and the other two below 10 %. The strongarm has then regenerated
* and the sr latch holds until the clock falls, so q and qb read as at the end; a slow
* or metastable decision still runs to the end. No stop is taken at the last time
* points, because a stop on the final point leaves its pause pending and halts the
* next transient at its first point.
save q qb xdut.sp xdut.sn
stop when time > 1e-9 when time < 1.49e-9 when v(xdut.sp) > $&high when v(xdut.sn) < $&low when v(q) > $&high when v(qb) < $&low
stop when time > 1e-9 when time < 1.49e-9 when v(xdut.sn) > $&high when v(xdut.sp) < $&low when v(qb) > $&high when v(q) < $&low

* threshold of every code by bisection. Each decision is the second of two clock
* cycles, so the dac and latch start from a running state, and the first cycle sits
* 50 mV below the probe, so a decision too slow to finish before the clock falls
* reads as the zero it started from.
let index = 0
while index lt 19
  let code = codes[index]
  let cu = code + 128*(code lt 0)
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let lvl = vs*(floor(cu/weight) - 2*floor(cu/(2*weight)))
    alter voff$bit dc = $&lvl
    let weight = 2*weight
  end

  let winlo = lows[index]
  let winhi = highs[index]
  if index ge 1
    let winlo = thr[prior[index]] + lows[index]
    let winhi = thr[prior[index]] + highs[index]
  end
  let steps = counts[index]

  let lo = winlo
  let hi = winhi
  let step = 0
  while step lt steps
    let vid = (lo + hi)/2
    let amps = (vid - vid0)/rd
    let condamps = (vid - 50e-3 - vid0)/rd
    alter @iprobe[pulse] = [ $&condamps $&amps 0.6e-9 2e-11 2e-11 1e-8 2e-8 ]
    tran 10p 1.65n 0 10p
    let last = length(time) - 1
    if last lt 100
      echo error: a decision ended before its second clock cycle
      quit 1
    end
    let one = v(q)[last] gt v(qb)[last]
    destroy all
    if one
      let hi = vid
    else
      let lo = vid
    end
    let step = step + 1
  end
  let thr[index] = (lo + hi)/2
  if index eq 0
    let below = -1
    let above = 1
    if lo gt winlo
      let below = lo
    end
    if hi lt winhi
      let above = hi
    end
  end
  echo "threshold dac $&code $&lo $&hi $&winlo $&winhi" >> slicer_corners.txt
  let index = index + 1
end

* hysteresis at code 0: the first cycle sets the latch 50 mV beyond the probe. With the
* first cycle below, a decision is that of the code 0 search, so outside its final
* bracket the answer is already known.
foreach bit 0 1 2 3 4 5 6
  alter voff$bit dc = 0
end
foreach sense -1 1
  let lo = thr[0] - 3e-3
  let hi = thr[0] + 3e-3
  let step = 0
  while step lt 6
    let vid = (lo + hi)/2
    let one = -1
    if $sense lt 0
      if vid le below
        let one = 0
      end
      if vid ge above
        let one = 1
      end
    end
    if one lt 0
      let amps = (vid - vid0)/rd
      let condamps = (vid + $sense*50e-3 - vid0)/rd
      alter @iprobe[pulse] = [ $&condamps $&amps 0.6e-9 2e-11 2e-11 1e-8 2e-8 ]
      tran 10p 1.65n 0 10p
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
  if $sense lt 0
    let rise = (lo + hi)/2
  else
    let fall = (lo + hi)/2
  end
end
echo "hysteresis $&rise $&fall" >> slicer_corners.txt

* decision time at code 0, the input 5 mV beyond the threshold that applies in the
* latch state it meets and changing halfway between clock edges, so q rises after
* edges 2, 4 and 6 and falls after 3, 5 and 7; the last pair is timed
let vhigh = rise + 5e-3
let vlow = fall - 5e-3
let ahigh = (vhigh - vid0)/rd
let alow = (vlow - vid0)/rd
delete all
alter @iprobe[pulse] = [ $&alow $&ahigh 0.6e-9 2e-11 2e-11 0.98e-9 2e-9 ]
* a 5 ps step times both edges within 0.3 ps of a 1 ps step
tran 5p 7.1n
meas tran tck3 when v(clk)=$&half rise=3
meas tran tck6 when v(clk)=$&half rise=6
meas tran tck7 when v(clk)=$&half rise=7
meas tran tqrise when v(q)=$&half rise=1 td=$&tck6
meas tran tqfall when v(q)=$&half fall=1 td=$&tck7
meas tran isupply avg i(vsl) from=$&tck3 to=$&tck7
let tdrise = tqrise - tck6
let tdfall = tqfall - tck7
let idd = -1e6*isupply
destroy all
echo "decision $&tdrise $&tdfall" >> slicer_corners.txt
echo "idd_ua = $&idd"
quit 0
.endc
.end
