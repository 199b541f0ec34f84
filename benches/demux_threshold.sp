boulder-rx demultiplexer bench: slicer threshold at code 0 by bisection
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/tspc_dff.sp
.include circuits/ckinv.sp
.include circuits/slicer.sp
.include circuits/bias.sp
.include circuits/ffe_acc.sp
.include circuits/ffe_buf.sp
.include circuits/ffe_sum.sp

.include benches/parts/demux_drive.sp

* the slicers drive the demultiplexer's retiming flops as in the demultiplexer run; the rest
* of the demultiplexer is left out, because with its clocks stopped it moves the threshold by
* less than 2 uV and its operating point took most of the search's time
xckdl ckdb ckdl vdd 0 ckinv
xckdbl ckd ckdbl vdd 0 ckinv
xrde q_de ckdbl sde vdd 0 tspc_dff
xreo q_eo ckdbl seo vdd 0 tspc_dff
xrdo q_do ckdl rdo vdd 0 tspc_dff
xree q_ee ckdl ree vdd 0 tspc_dff

.control
set num_threads=1
option klu noinit noopiter
save v(vdd) v(einp) v(einn) v(q_ee) v(qb_ee)

* results live in the constant plot, so create them before the first run
let vh = 0
let step = 0
let rde = 0
let vid = 0
let vide = 0
let lo = 0
let hi = 0
let thr = 0
let one = 0
let amps = 0
let value = 0

* probe gain of the edge input, without device bypass, which would hide so small a step;
* the data input takes the probe current too and keeps it through the search
option bypass=0
op
let vh = v(vdd)
let vide = v(einp) - v(einn)
alter ioffd dc = 20e-6
alter ioffe dc = 20e-6
op
let rde = (v(einp) - v(einn) - vide)/20e-6
destroy all
if rde le 100
  echo error: the edge input does not respond
  quit 1
end

* slicer threshold at code 0 from the first decision of ee, with only its clock running. At code 0 the first decision after the
* operating point differs from a running slicer's by about 0.1 mV.
alter @vcke[pulse] = [ 0 $&vh 0.7n 40p 40p 460p 1n ]
let lo = -4e-3
let hi = 4e-3
let step = 0
while step lt 5
  let vid = (lo + hi)/2
  let amps = vid/rde
  alter ioffe dc = $&amps
  tran 50p 1.3n 0 100p
  let one = v(q_ee)[length(v(q_ee)) - 1] gt v(qb_ee)[length(v(q_ee)) - 1]
  destroy all
  if one
    let hi = vid
  else
    let lo = vid
  end
  let step = step + 1
end
let thr = (lo + hi)/2
if lo le -4e-3
  echo error: slicer threshold below its search window
  quit 1
end
if hi ge 4e-3
  echo error: slicer threshold above its search window
  quit 1
end
let value = 1e3*thr
echo "slicer_threshold_mv = $&value"
echo "slicer_threshold_v = $&thr"
.endc
.end
