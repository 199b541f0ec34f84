.subckt ffe_sum xp xn dp dn outp outn tap0 tap1 tap2 tap3 vbn vdd vss

* loads
xrlp1 vdd lp vss sky130_fd_pr__res_high_po w=0.69 l=1.4 m=5 mult=5  $ 1.18 kohm unit, two in series over five in parallel give A near 2
xrlp2 lp outp vss sky130_fd_pr__res_high_po w=0.69 l=1.4 m=5 mult=5  $ second half of the load
xrln1 vdd ln vss sky130_fd_pr__res_high_po w=0.69 l=1.4 m=5 mult=5  $ same as xrlp1
xrln2 ln outn vss sky130_fd_pr__res_high_po w=0.69 l=1.4 m=5 mult=5  $ same as xrlp2

* main pair
xmxp outn xp tm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=24 mult=24 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 24 units, so one tap step is 1/24
xmxn outp xn tm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=24 mult=24 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xmxp
xmtm tm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=48 mult=48 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two tail units per input unit

* post-tap pairs, cross-connected
xmd0p outp dp td0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit
xmd0n outn dn td0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit
xmt0 td0 vbn sd0 vss sky130_fd_pr__nfet_01v8 w=2.35 l=0.5 m=2 mult=2 ad=0.68 as=0.68 pd=5.28 ps=5.28  $ two tail units, each 17 % wider than a main unit so the top code gives alpha near 0.63
xms0 sd0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drop under 10 mV
xmd1p outp dp td1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two units
xmd1n outn dn td1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two units
xmt1 td1 vbn sd1 vss sky130_fd_pr__nfet_01v8 w=2.35 l=0.5 m=4 mult=4 ad=0.68 as=0.68 pd=5.28 ps=5.28  $ four tail units
xms1 sd1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drop under 10 mV
xmd2p outp dp td2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four units
xmd2n outn dn td2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four units
xmt2 td2 vbn sd2 vss sky130_fd_pr__nfet_01v8 w=2.35 l=0.5 m=8 mult=8 ad=0.68 as=0.68 pd=5.28 ps=5.28  $ eight tail units
xms2 sd2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ drop under 10 mV
xmd3p outp dp td3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ eight units
xmd3n outn dn td3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ eight units
xmt3 td3 vbn sd3 vss sky130_fd_pr__nfet_01v8 w=2.35 l=0.5 m=16 mult=16 ad=0.68 as=0.68 pd=5.28 ps=5.28  $ sixteen tail units
xms3 sd3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ drop under 10 mV

* dummy tails, each on while its tap bit is off, so the loads carry one current at every tap code
xmf0 te vbn se0 vss sky130_fd_pr__nfet_01v8 w=2.35 l=0.5 m=2 mult=2 ad=0.68 as=0.68 pd=5.28 ps=5.28  $ same as xmt0
xmg0 se0 tapb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xms0
xmf1 te vbn se1 vss sky130_fd_pr__nfet_01v8 w=2.35 l=0.5 m=4 mult=4 ad=0.68 as=0.68 pd=5.28 ps=5.28  $ same as xmt1
xmg1 se1 tapb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as xms1
xmf2 te vbn se2 vss sky130_fd_pr__nfet_01v8 w=2.35 l=0.5 m=8 mult=8 ad=0.68 as=0.68 pd=5.28 ps=5.28  $ same as xmt2
xmg2 se2 tapb2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as xms2
xmf3 te vbn se3 vss sky130_fd_pr__nfet_01v8 w=2.35 l=0.5 m=16 mult=16 ad=0.68 as=0.68 pd=5.28 ps=5.28  $ same as xmt3
xmg3 se3 tapb3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as xms3

* dummy current split between the loads
* gates on vdd rather than on dp and dn, to keep the summer output free of another 15 units of drain
xmea outp vdd te vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, so its drain adds little to the summer output
xmeb outn vdd te vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xmea

* tap bits inverted for the dummy tails
xiq0 tapb0 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xin0 tapb0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xiq1 tapb1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xin1 tapb1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xiq2 tapb2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xin2 tapb2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xiq3 tapb3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xin3 tapb3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter

cwp outp vss 8f  $ wire estimate
cwn outn vss 8f  $ wire estimate
.ends
