.subckt slicer inp inn clk q qb off0 off1 off2 off3 off4 off5 off6 vbn vdd vss

* strongarm
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ integration current for a 5 mV decision within 350 ps at ss, -20 C
xinp intp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input gm, twice the trim pair
xinn intn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinp
xlnp latp latn intp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regeneration gm, wider than the pmos because it sets the latch time constant
xlnn latn latp intn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xlnp
xlpp latp latn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the winning side, wider only adds load
xlpn latn latp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlpp
xrlp latp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ full precharge of latp within the low phase at ss, narrower leaves memory
xrln latn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ matches xrlp
xrip intp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full precharge of intp within the low phase
xrin intn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xrip
cwlp latp vss 1f $ wire estimate
cwln latn vss 1f $ wire estimate
cwip intp vss 1f $ wire estimate
cwin intn vss 1f $ wire estimate
cwt tail vss 1f $ wire estimate

* latch drivers
* the sr latch sees latp and latn through these inverters only, so its stored state
* does not load the strongarm and the threshold has no hysteresis
xsp sp latp vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ trips above mid-rail, so the set pulse starts early in the split
xsn sp latp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small load on latp
xrp sn latn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ matches xsp
xrn sn latn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xsn
xip spb sp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the 3.36 um pull-up of q
xin spb sp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balanced with xip
xjp snb sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ matches xip
xjn snb sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xin
cwsp sp vss 0.5f $ wire estimate
cwsn sn vss 0.5f $ wire estimate
cwspb spb vss 0.5f $ wire estimate
cwsnb snb vss 0.5f $ wire estimate

* sr latch, each output driven both ways
* a set pulls q up and qb down at once, so q rises in two stages after sp instead
* of three through a nor latch
xqu q spb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ q rise into the retiming flop and wire
xqd q sn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ q fall, half of xqu
xbu qb snb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ mirror of xqu
xbd qb sp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ mirror of xqd
xkqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, overridden by the drivers
xkqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xkbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xkbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
cwq q vss 1f $ wire estimate
cwqb qb vss 1f $ wire estimate

* offset trim pair
* the trim acts through a second pair on the tail whose gates sit at static levels.
* A current dac switched onto the integrating nodes left charge on its own nodes
* from one decision to the next, which made the steps uneven and code dependent.
* A positive code lifts tp above tn, which draws more from intn as a higher inn
* would, so the threshold rises.
xtp intn tp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the input width, so one lsb at the gates is about twice one at the input
xtn intp tn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xtp
xrtp vdd tp vss sky130_fd_pr__res_high_po w=0.69 l=6.3 $ about 3.5 kohm, centres the lsb between the low and high passive corners, 2 to 3 mV
xrtn vdd tn vss sky130_fd_pr__res_high_po w=0.69 l=6.3 $ matches xrtp
xctp tp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds the gate against kickback from intn, settles in about 1 ns
xctn tn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xctp

* offset dac
* bit k is 2^k unit cells (source and both switches), so weights are binary by
* construction. Each unit steers its current to tn (bit set) or tp, and off6 the
* other way, which turns the two's complement code into offset binary. Code c
* gives 2c+1 units of difference, so code 0 leaves half an lsb.
xc0 e0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ unit source, about 0.5 uA, long for matching
xa0 tn off0 e0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit switch
xb0 tp offb0 e0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit switch
xip0 offb0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin0 offb0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum
xc1 e1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=2 mult=2 $ two units
xa1 tn off1 e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 $ two unit switches
xb1 tp offb1 e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 $ two unit switches
xip1 offb1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin1 offb1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum
xc2 e2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 mult=4 $ four units
xa2 tn off2 e2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 $ four unit switches
xb2 tp offb2 e2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 $ four unit switches
xip2 offb2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin2 offb2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum
xc3 e3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=8 mult=8 $ eight units
xa3 tn off3 e3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8 $ eight unit switches
xb3 tp offb3 e3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8 $ eight unit switches
xip3 offb3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin3 offb3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum
xc4 e4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=16 mult=16 $ sixteen units
xa4 tn off4 e4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16 $ sixteen unit switches
xb4 tp offb4 e4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16 $ sixteen unit switches
xip4 offb4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin4 offb4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum
xc5 e5 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=32 mult=32 $ thirty-two units
xa5 tn off5 e5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32 $ thirty-two unit switches
xb5 tp offb5 e5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32 $ thirty-two unit switches
xip5 offb5 off5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin5 offb5 off5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum
xc6 e6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=64 mult=64 $ sixty-four units, sign weight
xa6 tp off6 e6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=64 mult=64 $ sixty-four unit switches
xb6 tn offb6 e6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=64 mult=64 $ sixty-four unit switches
xip6 offb6 off6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin6 offb6 off6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit inverter, minimum

.ends
