.subckt ffe_buf inp inn outp outn trim0 trim1 trim2 vbn vdd vss

* loads, two resistor units each
xrlp1 vdd lp1 vss sky130_fd_pr__res_high_po w=2 l=3.6  $ 785 ohm unit with its head, shared with the degeneration and the bias core so every ratio holds at each res corner
xrlp2 lp1 outp vss sky130_fd_pr__res_high_po w=2 l=3.6  $ unit
xrln1 vdd ln1 vss sky130_fd_pr__res_high_po w=2 l=3.6  $ unit
xrln2 ln1 outn vss sky130_fd_pr__res_high_po w=2 l=3.6  $ unit

* pair
xmip outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four fingers at about 30 uA each, gm near one unit's conductance
xmin outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xmip

* source degeneration, one unit a side into the common tail
* at unity gain gm*rs is one, so a bias error moves the stage gain half as much
* and the offsets built up along the chain no longer compress its gain
xrsp sp tail vss sky130_fd_pr__res_high_po w=2 l=3.6  $ unit
xrsn sn tail vss sky130_fd_pr__res_high_po w=2 l=3.6  $ unit

* tail
* one tail on the common node keeps its drain capacitance off the differential path
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fifteen tail units, about 240 uA at tt

* delay trim, binary weights
* gate-switched pmos capacitors follow the oxide, where mim would add its own 17 % to the res corner
* l = 1 um switches about eight times what stays when off, and its channel still charges in about 15 ps,
* which the quasi-static model does not show
xc0p outp g0 outp vdd sky130_fd_pr__pfet_01v8 w=0.88 l=1 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ about 11 ps a stage at tt, so six stages step near 65 ps
xc0n outn g0 outn vdd sky130_fd_pr__pfet_01v8 w=0.88 l=1 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ same as xc0p
xc1p outp g1 outp vdd sky130_fd_pr__pfet_01v8 w=0.88 l=1 m=2 mult=2 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ two steps
xc1n outn g1 outn vdd sky130_fd_pr__pfet_01v8 w=0.88 l=1 m=2 mult=2 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ two steps
xc2p outp g2 outp vdd sky130_fd_pr__pfet_01v8 w=0.88 l=1 m=4 mult=4 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ four steps
xc2n outn g2 outn vdd sky130_fd_pr__pfet_01v8 w=0.88 l=1 m=4 mult=4 ad=0.255 as=0.255 pd=2.34 ps=2.34  $ four steps

* trim bits inverted, a high bit pulls its gates low
* each gate node is a virtual ground for the differential signal, so minimum inverters do
xig0 g0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xjg0 g0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xig1 g1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xjg1 g1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xig2 g2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xjg2 g2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter

cwp outp vss 3f  $ wire estimate
cwn outn vss 3f  $ wire estimate
cws sp vss 2f  $ wire estimate
cwt sn vss 2f  $ wire estimate
.ends
