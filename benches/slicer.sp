slicer offset, hysteresis, trim search, decision time and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/slicer.sp
.param vdd=1.8
.param vcm=1.45

vsup vdd 0 {vdd}
vsl vdds 0 {vdd}
vcmr vcmr 0 {vcm}

* bias reference
ibn vdd vbn 20u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock through a cmos inverter, edges near 35 ps, rising at 0.33 ns + k ns
vck ckin 0 pulse({vdd} 0 0.3n 50p 50p 450p 1n)
xckp clk ckin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckn clk ckin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwck clk 0 4f

* ffe output, about 400 ohm per side, three more slicers and wire
vinp inps 0 pulse(1.45 1.45 0 10p 10p 1n 2n)
vinn inns 0 pulse(1.45 1.45 0 10p 10p 1n 2n)
rinp inps inp 400
rinn inns inn 400
cinp inp 0 10f
cinn inn 0 10f

voff0 off0 0 0
voff1 off1 0 0
voff2 off2 0 0
voff3 off3 0 0
voff4 off4 0 0
voff5 off5 0 0
voff6 off6 0 0

xdut inp inn clk q qb off0 off1 off2 off3 off4 off5 off6 vbn vdds 0 slicer

* flip-flop input and wire
cq q 0 5f
cqb qb 0 5f

* every run starts with the latch reset, not from a metastable operating point
.ic v(q)=0

.control
set num_threads=1
option noinit

op
let vs = v(vdd)
set vs = "$&vs"
let vc = v(vcmr)
set vc = "$&vc"
destroy all

let vcm = $vc
let half = $vs/2

* The SR latch loads the StrongARM outputs differently in its two states,
* so the trip input depends on the previous decision, by about 37 mV at tt
* (34 mV at ss, 40 mV at ff). Every code therefore gets two thresholds, the
* rising one with the latch conditioned to 0 and the falling one with it
* conditioned to 1. Their mean is the offset and their difference the
* hysteresis.
let window = 0.3
let upsteps = 13
let downbelow = 0.2
let downabove = 0.05
let downsteps = 12
let overdrive = 0.1

* characterisation codes
let codes = vector(5)
let codes[0] = 0
let codes[1] = 32
let codes[2] = -32
let codes[3] = 63
let codes[4] = -64
let ups = vector(5)
let downs = vector(5)

* trim walk
let walkmax = 6
let walkcodes = vector(6)
let walkups = vector(6)
let walkdowns = vector(6)

let phase = 0
let index = 0
let nwalk = 0
let direction = 0
let firstmid = 0
let code = 0
let rising = 1
let step = 0
let steps = upsteps
let winlo = -window
let winhi = window
let vlo = winlo
let vhi = winhi
let failed = 0

while phase < 2
  if phase = 0
    let code = codes[index]
  end

  * two's complement bits
  let cu = code + 128*(code lt 0)
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let lvl = $vs*(floor(cu/weight) - 2*floor(cu/(2*weight)))
    alter voff$bit dc = $&lvl
    let weight = 2*weight
  end

  * two conditioning cycles set the latch, two cycles at the probe input
  let vid = (vlo + vhi)/2
  let vcond = vid + overdrive
  if rising
    let vcond = vid - overdrive
  end
  let cp = vcm + vcond/2
  let cn = vcm - vcond/2
  let vp = vcm + vid/2
  let vn = vcm - vid/2
  alter @vinp[pulse] = [ $&cp $&vp 1.8e-9 2e-11 2e-11 1e-8 2e-8 ]
  alter @vinn[pulse] = [ $&cn $&vn 1.8e-9 2e-11 2e-11 1e-8 2e-8 ]

  * the last decision is read from q against qb, so a latch that has not
  * fully resolved still counts as a decision
  tran 10p 4.2n
  let qw = v(q)
  let qbw = v(qb)
  let qend = qw[length(qw)-1]
  let qbend = qbw[length(qbw)-1]
  set qend = "$&qend"
  set qbend = "$&qbend"
  destroy all
  let decision = $qend gt $qbend

  * a one means the probe input lies above the threshold, for either edge
  if decision
    let vhi = vid
  else
    let vlo = vid
  end
  let step = step + 1

  if step = steps
    let threshold = (vlo + vhi)/2
    if vlo le winlo + 1e-6
      echo error: threshold below the search window at code $&code
      let failed = 1
      break
    end
    if vhi ge winhi - 1e-6
      echo error: threshold above the search window at code $&code
      let failed = 1
      break
    end

    if rising
      let up = threshold
      let rising = 0
      let steps = downsteps
      let winlo = up - downbelow
      let winhi = up + downabove
    else
      let down = threshold
      let rising = 1
      let steps = upsteps
      let winlo = -window
      let winhi = window

      if phase = 0
        let ups[index] = up
        let downs[index] = down
        let index = index + 1
        if index = 5
          * first trim guess from the characterisation codes
          let mids = (ups + downs)/2
          let lsb = (mids[1] - mids[2])/64
          if lsb le 0
            echo error: offset dac does not raise the threshold
            let failed = 1
            break
          end
          let code = floor(-mids[0]/lsb + 0.5)
          if code lt -64
            let code = -64
          end
          if code gt 63
            let code = 63
          end
          let phase = 1
        end
      else
        * walk one code at a time until the mean threshold changes sign
        let mid = (up + down)/2
        let walkcodes[nwalk] = code
        let walkups[nwalk] = up
        let walkdowns[nwalk] = down
        let nwalk = nwalk + 1
        if nwalk = 1
          let firstmid = mid
          let direction = 1
          if mid gt 0
            let direction = -1
          end
        end
        let code = code + direction
        if mid*firstmid le 0
          let phase = 2
        end
        if nwalk ge walkmax
          let phase = 2
        end
        if code lt -64
          let phase = 2
        end
        if code gt 63
          let phase = 2
        end
      end
    end

    let step = 0
    let vlo = winlo
    let vhi = winhi
  end
end

if failed
  quit 1
end

* trained code is the walked code with the smallest mean threshold
let mids = (ups + downs)/2
let best = 0
let k = 1
while k < nwalk
  if abs(walkups[k] + walkdowns[k]) lt abs(walkups[best] + walkdowns[best])
    let best = k
  end
  let k = k + 1
end
let trained = walkcodes[best]
let tup = walkups[best]
let tdown = walkdowns[best]

let offset_untrimmed_mv = 1e3*mids[0]
let lsb_mv = 1e3*(mids[1] - mids[2])/64
let range_pos_mv = 1e3*(mids[3] - mids[0])
let range_neg_mv = 1e3*(mids[4] - mids[0])
let offset_trimmed_mv = 1e3*abs(tup + tdown)/2
let hysteresis_mv = 1e3*(tup - tdown)
echo trained_code = $&trained
echo offset_untrimmed_mv = $&offset_untrimmed_mv
echo lsb_mv = $&lsb_mv
echo range_pos_mv = $&range_pos_mv
echo range_neg_mv = $&range_neg_mv
echo offset_trimmed_mv = $&offset_trimmed_mv
echo hysteresis_mv = $&hysteresis_mv

* decision time and supply current at the trained code. The input alternates
* every cycle and each decision gets 5 mV beyond the threshold that applies
* in the latch state it meets, because 5 mV either side of the mean stays
* inside the hysteresis and would never toggle q.
let cu = trained + 128*(trained lt 0)
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let lvl = $vs*(floor(cu/weight) - 2*floor(cu/(2*weight)))
  alter voff$bit dc = $&lvl
  let weight = 2*weight
end
let vph = vcm + (tup + 0.005)/2
let vpl = vcm + (tdown - 0.005)/2
let vnh = vcm - (tup + 0.005)/2
let vnl = vcm - (tdown - 0.005)/2
alter @vinp[pulse] = [ $&vpl $&vph 1.0e-9 2e-11 2e-11 0.98e-9 2e-9 ]
alter @vinn[pulse] = [ $&vnl $&vnh 1.0e-9 2e-11 2e-11 0.98e-9 2e-9 ]

* q rises after clock edges 2, 4 and 6 and falls after 3, 5 and 7; the
* last pair is timed
tran 2p 7n
meas tran trise when v(q)=$&half rise=3
meas tran tfall when v(q)=$&half fall=3
meas tran tck6 when v(clk)=$&half rise=6
meas tran tck7 when v(clk)=$&half rise=7
meas tran tck3 when v(clk)=$&half rise=3
meas tran isupply avg i(vsl) from=$&tck3 to=$&tck7
let tq1 = trise - tck6
let tq2 = tfall - tck7
let tdec_ps = 1e12*tq1
if tq2 gt tq1
  let tdec_ps = 1e12*tq2
end
if tq1 le 0
  echo error: q does not rise after its clock edge
  quit 1
end
if tq2 le 0
  echo error: q does not fall after its clock edge
  quit 1
end
if tq1 ge 1e-9
  echo error: q does not rise within its clock period
  quit 1
end
if tq2 ge 1e-9
  echo error: q does not fall within its clock period
  quit 1
end
if isupply ge 0
  echo error: no supply current measured
  quit 1
end
let idd_ua = -1e6*isupply
set tdec = "$&tdec_ps"
set idd = "$&idd_ua"
destroy all

echo tdec_ps = $tdec
echo idd_ua = $idd
quit 0
.endc
.end
