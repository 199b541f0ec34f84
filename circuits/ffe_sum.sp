.subckt ffe_sum xp xn dp dn outp outn tap0 tap1 tap2 tap3 vbn vdd vss

* loads
xrlp1 vdd lp vss sky130_fd_pr__res_high_po w=0.69 l=1.4 m=5  $ ffe_buf load unit, two in series over five in parallel give A near 2
xrlp2 lp outp vss sky130_fd_pr__res_high_po w=0.69 l=1.4 m=5  $ second half of the load
xrln1 vdd ln vss sky130_fd_pr__res_high_po w=0.69 l=1.4 m=5  $ same as xrlp1
xrln2 ln outn vss sky130_fd_pr__res_high_po w=0.69 l=1.4 m=5  $ same as xrlp2

* main pair
xmxp outn xp tm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 24 units, so one tap step is 1/24
xmxn outp xn tm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xmxp
xmtm tm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=48 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two tail units per input unit, as in ffe_buf

* post-tap pairs, cross-connected
xmd0p outp dp td0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit
xmd0n outn dn td0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit
xmt0 td0 vbn sd0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two tail units
xms0 sd0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drop under 10 mV
xmd1p outp dp td1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two units
xmd1n outn dn td1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two units
xmt1 td1 vbn sd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four tail units
xms1 sd1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drop under 10 mV
xmd2p outp dp td2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four units
xmd2n outn dn td2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four units
xmt2 td2 vbn sd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ eight tail units
xms2 sd2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ drop under 10 mV
xmd3p outp dp td3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ eight units
xmd3n outn dn td3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ eight units
xmt3 td3 vbn sd3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sixteen tail units
xms3 sd3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ drop under 10 mV

cwp outp vss 8f  $ wire estimate
cwn outn vss 8f  $ wire estimate
.ends
