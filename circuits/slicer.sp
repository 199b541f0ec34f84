.subckt slicer inp inn clk q qb off0 off1 off2 off3 off4 off5 off6 vbn vdd vss

* strongarm
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets integration current, about 0.3 mA peak
xinp intp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm for 5 mV in 350 ps at ss, small input load
xinn intn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xinp
xlnp latp latn intp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gm, half the input width
xlnn latn latp intn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlnp
xlpp latp latn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the winning side to vdd
xlpn latn latp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlpp
xrlp latp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharges latp within the 500 ps low phase
xrln latn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xrlp
xrip intp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges intp and carries the trim current
xrin intn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrip
cwlp latp vss 1f $ wire estimate
cwln latn vss 1f $ wire estimate
cwip intp vss 0.5f $ wire estimate
cwin intn vss 0.5f $ wire estimate
cwt tail vss 0.5f $ wire estimate

* latch drivers
* the sr latch loads latp and latn through these inverters only. Driven directly, its gates
* loaded each side by the stored state and gave about 37 mV of hysteresis.
xsp sp latp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small load on latp, drives one nor input
xsn sp latp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low at every precharge
xrp sn latn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xsp
xrn sn latn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xsn
cwsp sp vss 0.5f $ wire estimate
cwsn sn vss 0.5f $ wire estimate

* nor sr latch, set by sp and reset by sn
xqp1 qm sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stacked pair, twice the nmos width
xqp2 q qb qm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as xqp1
xqn1 q sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives 3 fF flip-flop input and wire
xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as xqn1
xbp1 qbm sp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ mirror of xqp1
xbp2 qb q qbm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ mirror of xqp2
xbn1 qb sp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of xqn1
xbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of xqn2
cwq q vss 1f $ wire estimate
cwqb qb vss 1f $ wire estimate

* offset dac
* every bit steers its unit current to intn (raising the threshold) or to
* intp through a pair of nmos switches, so the common-mode current and the
* load on intp and intn do not depend on the code. The switches reach intp
* and intn through cascodes, because an unused bit's source node would
* otherwise load its side during integration. off6 steers the other
* way, which turns the two's complement code into offset binary. Code c
* gives 2c+1 units of differential current, so code 0 leaves half an lsb.
xc0 e0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=14 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ 0.39 uA lsb, same width as xc4, length sets the ratio
xa0 cn off0 e0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, the source sets the current
xb0 cp offb0 e0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xa0
xip0 offb0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin0 offb0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xf0 f0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=14 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ dummy of xc0, gives f0 the load of e0
xda0 cp off0 f0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xb0
xdb0 cn offb0 f0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xa0
xc1 e1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=6.9 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ 0.78 uA, two lsb
xa1 cn off1 e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, the source sets the current
xb1 cp offb1 e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xa1
xip1 offb1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin1 offb1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xf1 f1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=6.9 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ dummy of xc1, gives f1 the load of e1
xda1 cp off1 f1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xb1
xdb1 cn offb1 f1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xa1
xc2 e2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=3.45 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ 1.55 uA, four lsb
xa2 cn off2 e2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, the source sets the current
xb2 cp offb2 e2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xa2
xip2 offb2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin2 offb2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xf2 f2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=3.45 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ dummy of xc2, gives f2 the load of e2
xda2 cp off2 f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xb2
xdb2 cn offb2 f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xa2
xc3 e3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=1.55 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ 3.1 uA, eight lsb
xa3 cn off3 e3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, the source sets the current
xb3 cp offb3 e3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xa3
xip3 offb3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin3 offb3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xf3 f3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=1.55 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ dummy of xc3, gives f3 the load of e3
xda3 cp off3 f3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xb3
xdb3 cn offb3 f3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xa3
xc4 e4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ 6.2 uA, the finger that bits 5 and 6 repeat
xa4 cn off4 e4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, the source sets the current
xb4 cp offb4 e4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xa4
xip4 offb4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin4 offb4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xf4 f4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ dummy of xc4, gives f4 the load of e4
xda4 cp off4 f4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xb4
xdb4 cn offb4 f4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xa4
xc5a e5 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ 12.4 uA with its twin
xc5b e5 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ twin of xc5a
xa5 cn off5 e5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, the source sets the current
xb5 cp offb5 e5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xa5
xip5 offb5 off5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin5 offb5 off5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xf5 f5 vss vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ dummy of xc5, gives f5 the load of e5
xda5 cp off5 f5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xb5
xdb5 cn offb5 f5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xa5
xc6a e6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ 24.8 uA with its three twins, sign weight
xc6b e6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ twin of xc6a
xc6c e6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ twin of xc6a
xc6d e6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ twin of xc6a
xa6 cp off6 e6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, the source sets the current
xb6 cn offb6 e6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xa6
xip6 offb6 off6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xin6 offb6 off6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static bit inverter, minimum
xf6 f6 vss vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ dummy of xc6, gives f6 the load of e6
xda6 cn off6 f6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xb6
xdb6 cp offb6 f6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy switch, matches xa6
xkn intn vdd cn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, saturated down to intn near 1.2 V at 25 uA
xkp intp vdd cp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xkn
cwdn intn vss 1f $ wire estimate
cwdp intp vss 1f $ wire estimate

.ends
