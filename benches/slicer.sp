slicer offset, trim search, decision time and supply current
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

* clock through a cmos inverter, edges near 35 ps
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

.control
set num_threads=1
option noinit
option seed=1

op
let vs = v(vdd)
set vs = "$&vs"
let vc = v(vcmr)
set vc = "$&vc"
destroy all

let vcm = $vc
let half = $vs/2
let window = 0.3
let steps = 14

* tasks 0 to 4 find the trip input at the characterisation codes, task 5 is
* the trim search at zero input, tasks 6 and 7 find the trip at the two codes
* that bracket the trim
let codes = vector(8)
let codes[0] = 0
let codes[1] = 32
let codes[2] = -32
let codes[3] = 63
let codes[4] = -64
let trips = vector(8)
let valid = vector(8)
let task = 0
let step = 0
let vlo = -window
let vhi = window
let clo = -65
let chi = 64
let code = 0
let vid = 0
let failed = 0
let runs = 0

while task < 8
  if task = 5
    let code = floor((clo + chi)/2)
    let vid = 0
  else
    let code = codes[task]
    let vid = (vlo + vhi)/2
  end

  * two's complement bits
  let cu = code + 128*(code lt 0)
  let b = floor(cu/1) - 2*floor(cu/2)
  let lvl = b*$vs
  alter voff0 dc = $&lvl
  let b = floor(cu/2) - 2*floor(cu/4)
  let lvl = b*$vs
  alter voff1 dc = $&lvl
  let b = floor(cu/4) - 2*floor(cu/8)
  let lvl = b*$vs
  alter voff2 dc = $&lvl
  let b = floor(cu/8) - 2*floor(cu/16)
  let lvl = b*$vs
  alter voff3 dc = $&lvl
  let b = floor(cu/16) - 2*floor(cu/32)
  let lvl = b*$vs
  alter voff4 dc = $&lvl
  let b = floor(cu/32) - 2*floor(cu/64)
  let lvl = b*$vs
  alter voff5 dc = $&lvl
  let b = floor(cu/64) - 2*floor(cu/128)
  let lvl = b*$vs
  alter voff6 dc = $&lvl

  let vp = vcm + vid/2
  let vn = vcm - vid/2
  alter @vinp[pulse] = [ $&vp $&vp 0 1e-11 1e-11 1e-9 2e-9 ]
  alter @vinn[pulse] = [ $&vn $&vn 0 1e-11 1e-11 1e-9 2e-9 ]

  * one decision, read after the clock falls
  tran 2p 1n
  let qw = v(q)
  let qbw = v(qb)
  let qend = qw[length(qw)-1]
  let qbend = qbw[length(qbw)-1]
  set qend = "$&qend"
  set qbend = "$&qbend"
  destroy all
  let runs = runs + 1
  let qv = $qend gt half
  if ($qend gt half) = ($qbend gt half)
    echo error: q and qb agree at code $&code, vid $&vid
    let failed = 1
    break
  end

  if task = 5
    if qv
      let clo = code
    else
      let chi = code
    end
    if chi - clo < 2
      let codes[6] = clo
      let codes[7] = chi
      let valid[6] = clo gt -65
      let valid[7] = chi lt 64
      let task = 6
      let step = 0
      let vlo = -window
      let vhi = window
      if valid[6] = 0
        let task = 7
      end
    end
  else
    if qv
      let vhi = vid
    else
      let vlo = vid
    end
    let step = step + 1
    if step = steps
      let trips[task] = (vlo + vhi)/2
      let valid[task] = 1
      if vlo le -window*(1 - 1e-9)
        echo error: trip below the search window at code $&code
        let failed = 1
        break
      end
      if vhi ge window*(1 - 1e-9)
        echo error: trip above the search window at code $&code
        let failed = 1
        break
      end
      let task = task + 1
      let step = 0
      let vlo = -window
      let vhi = window
      if task = 7
        if valid[7] = 0
          let task = 8
        end
      end
    end
  end
end

if failed
  quit 1
end

* trained code is the bracketing code nearer zero
let trained = codes[6]
let residual = abs(trips[6])
if valid[6] = 0
  let trained = codes[7]
  let residual = abs(trips[7])
end
if valid[7]
  if valid[6] = 0
    let trained = codes[7]
    let residual = abs(trips[7])
  else
    if abs(trips[7]) lt residual
      let trained = codes[7]
      let residual = abs(trips[7])
    end
  end
end
let tripnow = trips[6]
if trained = codes[7]
  let tripnow = trips[7]
end

let offset_untrimmed_mv = 1e3*trips[0]
let lsb_mv = 1e3*(trips[1] - trips[2])/64
let range_pos_mv = 1e3*(trips[3] - trips[0])
let range_neg_mv = 1e3*(trips[4] - trips[0])
let offset_trimmed_mv = 1e3*residual
echo trained_code = $&trained
echo offset_untrimmed_mv = $&offset_untrimmed_mv
echo lsb_mv = $&lsb_mv
echo range_pos_mv = $&range_pos_mv
echo range_neg_mv = $&range_neg_mv
echo offset_trimmed_mv = $&offset_trimmed_mv

* decision time and supply current at the trained code, input toggling
* 5 mV either side of the trip point on successive clock cycles
let cu = trained + 128*(trained lt 0)
let b = floor(cu/1) - 2*floor(cu/2)
let lvl = b*$vs
alter voff0 dc = $&lvl
let b = floor(cu/2) - 2*floor(cu/4)
let lvl = b*$vs
alter voff1 dc = $&lvl
let b = floor(cu/4) - 2*floor(cu/8)
let lvl = b*$vs
alter voff2 dc = $&lvl
let b = floor(cu/8) - 2*floor(cu/16)
let lvl = b*$vs
alter voff3 dc = $&lvl
let b = floor(cu/16) - 2*floor(cu/32)
let lvl = b*$vs
alter voff4 dc = $&lvl
let b = floor(cu/32) - 2*floor(cu/64)
let lvl = b*$vs
alter voff5 dc = $&lvl
let b = floor(cu/64) - 2*floor(cu/128)
let lvl = b*$vs
alter voff6 dc = $&lvl
let vph = vcm + (tripnow + 0.005)/2
let vpl = vcm + (tripnow - 0.005)/2
let vnh = vcm - (tripnow + 0.005)/2
let vnl = vcm - (tripnow - 0.005)/2
alter @vinp[pulse] = [ $&vph $&vpl 0.8e-9 2e-11 2e-11 0.98e-9 2e-9 ]
alter @vinn[pulse] = [ $&vnh $&vnl 0.8e-9 2e-11 2e-11 0.98e-9 2e-9 ]
* a failed measure leaves these markers in place and fails the checks below
let trise = -1
let tfall = -1
let tck3 = 0
let tck4 = 0
let isupply = 1
tran 2p 7n
meas tran trise when v(q)=$&half rise=2
meas tran tfall when v(q)=$&half fall=2
meas tran tck3 when v(clk)=$&half rise=4
meas tran tck4 when v(clk)=$&half rise=5
meas tran isupply avg i(vsl) from=2.3e-9 to=6.3e-9
let tq1 = trise - tck3
let tq2 = tfall - tck4
if tck3 gt trise
  let tq1 = trise - tck4
  let tq2 = tfall - tck3
end
let tdec_ps = 1e12*tq1
if tq2 gt tq1
  let tdec_ps = 1e12*tq2
end
if tq1 lt 0
  echo error: q edges do not follow the clock
  quit 1
end
if tq2 lt 0
  echo error: q edges do not follow the clock
  quit 1
end
if tq1 gt 1e-9
  echo error: q edges do not follow the clock
  quit 1
end
if tq2 gt 1e-9
  echo error: q edges do not follow the clock
  quit 1
end
if isupply gt 0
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
