boulder-rx slicer offset before and after the trim search, one mismatch sample a run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/slicer.sp
.include circuits/ckinv.sp
.include circuits/tspc_dff.sp

* supplies and reference, as the bias cell's reference device
vdd vdd 0 {vdd}
vsl vdds 0 {vdd}
iref vdd vbn 20u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the ffe output at tt, 1.51 V at every tap code, through the summer's load resistance.
* The ffe is left out so that the mismatch of the run is the slicer's own.
.param vcm_in=1.51
vinp inps 0 {vcm_in}
vinn inns 0 {vcm_in}
rinp inps inp 470
rinn inns inn 470

* three more slicer inputs and wire
cslp inp 0 30f
csln inn 0 30f

* probe current between the inputs, which leaves the source resistance in place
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

* vectors made before the first analysis live in the constant plot
let vs = 0
let high = 0
let low = 0
let vid0 = 0
let rd = 0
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
let pass = 0
let vid = 0
let amps = 0
let condamps = 0
let one = 0
let known = 0
let last = 0
let u = 0
let trial = 0
let bitweight = 0

* probe gain, so every input below is the differential voltage at the slicer pins
op
let vs = v(vdd)
let high = 0.9*vs
let low = 0.1*vs
let vid0 = v(inp) - v(inn)
alter @iprobe[pulse] = [ 20e-6 20e-6 0 2e-11 2e-11 1e-8 2e-8 ]
op
let rd = (v(inp) - v(inn) - vid0)/20e-6
destroy all
if rd le 100
  echo error: the probe does not move the slicer input
  quit 1
end
echo "start" > trim.txt

* a decision stops early once, in the second cycle, sp and q (or sn and qb) are above
* 90 % of the supply and the other two below 10 %. The strongarm has then regenerated
* and the sr latch holds until the clock falls, so q and qb read as at the end; a slow
* or metastable decision still runs to the end. No stop is taken at the last time
* points, because a stop on the final point leaves its pause pending and halts the
* next transient at its first point.
save q qb xdut.sp xdut.sn
stop when time > 1e-9 when time < 1.49e-9 when v(xdut.sp) > $&high when v(xdut.sn) < $&low when v(q) > $&high when v(qb) < $&low
stop when time > 1e-9 when time < 1.49e-9 when v(xdut.sn) > $&high when v(xdut.sp) < $&low when v(qb) > $&high when v(q) < $&low

* threshold at code 0 by bisection over 128 mV either side. Each decision is the second
* of two clock cycles, the first 50 mV below the probe, so a decision too slow to finish
* reads as zero. The search starts on the inner half, whose probes are those of the
* whole window, and takes the whole window only when it ends on an edge of the half.
let lo = -64e-3
let hi = 64e-3
let steps = 8
while pass lt 2
  let step = 0
  while step lt steps
    let vid = (lo + hi)/2
    let amps = (vid - vid0)/rd
    let condamps = (vid - 50e-3 - vid0)/rd
    alter @iprobe[pulse] = [ $&condamps $&amps 0.6e-9 2e-11 2e-11 1e-8 2e-8 ]
    tran 10p 1.5n 0 10p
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
  let pass = pass + 1
  if (pass eq 1) & ((lo le -64e-3) | (hi ge 64e-3))
    let lo = -128e-3
    let hi = 128e-3
    let steps = 9
  else
    let pass = 2
  end
end
echo "threshold untrimmed 0 $&lo $&hi -128e-3 128e-3" >> trim.txt

* trim search with zero at the slicer pins, as the logic runs it: u = code + 64,
* most significant bit first, a bit kept where the slicer decides one
let amps = -vid0/rd
let condamps = (-50e-3 - vid0)/rd
alter @iprobe[pulse] = [ $&condamps $&amps 0.6e-9 2e-11 2e-11 1e-8 2e-8 ]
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
    echo "final trim $&trial $&one" >> trim.txt
  else
    echo "trial trim $&trial $&one" >> trim.txt
    if one
      let u = trial
    end
  end
  let bitweight = bitweight/2
end

* residual at the trained code, on the side of zero that the final decision gives,
* with a little room past zero so that a threshold close to it is still bracketed
let winlo = -0.5e-3
let winhi = 7.5e-3
if one
  let winlo = -7.5e-3
  let winhi = 0.5e-3
end
let lo = winlo
let hi = winhi
let step = 0
let known = one
while step lt 5
  let vid = (lo + hi)/2
  * a probe of zero repeats the final decision of the search
  let one = known
  if abs(vid) gt 1e-12
    let amps = (vid - vid0)/rd
    let condamps = (vid - 50e-3 - vid0)/rd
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
echo "threshold trim $&code $&lo $&hi $&winlo $&winhi" >> trim.txt
quit 0
.endc
.end
