boulder-rx demultiplexer driven by the four slicers at 5 mV
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/tspc_dff.sp
.include circuits/tspc_div2.sp
.include circuits/ckinv.sp
.include circuits/demux.sp
.include circuits/slicer.sp
.include circuits/bias.sp
.include circuits/ffe_acc.sp
.include circuits/ffe_buf.sp
.include circuits/ffe_sum.sp

.include benches/parts/demux_drive.sp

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

.csparam slicer_threshold={slicer_threshold}

.control
set num_threads=1
option klu noinit noopiter
* only the vectors that the runs below read are kept
save v(ckd) v(ckdb) v(cke) v(ckeb) v(clk_div4) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
save v(d7) v(dinn) v(dinp) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(einn)
save v(einp) v(q_de) v(q_do) v(q_ee) v(q_eo) v(qb_ee) v(vdd) v(xdut.ade) v(xdut.ado) v(xdut.aee) v(xdut.aeo)
save v(xdut.bde0) v(xdut.bde1) v(xdut.bdo0) v(xdut.bdo1) v(xdut.bee0) v(xdut.bee1) v(xdut.beo0) v(xdut.beo1) v(xdut.c2) v(xdut.c2b) v(xdut.c4) v(xdut.c4b) v(xdut.ckdbl) v(xdut.ckdl) v(xdut.rdo) v(xdut.ree)
save v(xdut.sde) v(xdut.sdo) v(xdut.see) v(xdut.seo) v(xdut.ude0) v(xdut.ude1) v(xdut.udo0) v(xdut.udo1) v(xdut.uee0) v(xdut.uee1) v(xdut.ueo0) v(xdut.ueo1)

* results live in the constant plot, so create them before the first run
let vh = 0
let rdd = 0
let rde = 0
let vid = 0
let vide = 0
let thr = 0
let amps = 0
let gain = 0
let value = 0

* probe gain of each input, without device bypass, which would hide so small a step
option bypass=0
op
let vh = v(vdd)
let vid = v(dinp) - v(dinn)
let vide = v(einp) - v(einn)
alter ioffd dc = 20e-6
alter ioffe dc = 20e-6
op
let rdd = (v(dinp) - v(dinn) - vid)/20e-6
let rde = (v(einp) - v(einn) - vide)/20e-6
destroy all
if rdd le 100
  echo error: the data input does not respond
  quit 1
end
if rde le 100
  echo error: the edge input does not respond
  quit 1
end

* demux run, every decision 5 mV beyond the slicer threshold, which the threshold deck finds
let thr = slicer_threshold
alter @vcke[pulse] = [ 0 $&vh 0.7n 40p 40p 460p 1n ]
alter @vckd[pulse] = [ 0 $&vh 0.45n 40p 40p 460p 1n ]
alter @vckdb[pulse] = [ 0 $&vh 0.95n 40p 40p 460p 1n ]
alter @vckeb[pulse] = [ 0 $&vh 1.2n 40p 40p 460p 1n ]
let amps = thr/rdd
alter ioffd dc = $&amps
let amps = thr/rde
alter ioffe dc = $&amps
let gain = 5e-3/rdd
alter gdata gain = $&gain
let gain = 5e-3/rde
alter gedge gain = $&gain
tran 10p 34n 0 40p
set wr_singlescale
set wr_vecnames
wrdata demux_waves.txt v(vdd) v(ckd) v(ckdb) v(xdut.ckdl) v(xdut.ckdbl) v(xdut.c2) v(xdut.c2b) v(xdut.c4) v(xdut.c4b) v(clk_div4)
+ v(q_de) v(q_do) v(q_ee) v(q_eo) v(xdut.rdo) v(xdut.ree)
+ v(xdut.sde) v(xdut.sdo) v(xdut.see) v(xdut.seo) v(xdut.ade) v(xdut.ado) v(xdut.aee) v(xdut.aeo)
+ v(xdut.ude0) v(xdut.ude1) v(xdut.udo0) v(xdut.udo1) v(xdut.uee0) v(xdut.uee1) v(xdut.ueo0) v(xdut.ueo1)
+ v(xdut.bde0) v(xdut.bde1) v(xdut.bdo0) v(xdut.bdo1) v(xdut.bee0) v(xdut.bee1) v(xdut.beo0) v(xdut.beo1)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)
+ v(cke) v(ckeb)
.endc
.end
