.subckt ffe_buf inp inn outp outn trim0 trim1 trim2 vbn vdd vss

* loads
xrlp vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=1.4  $ 1.18 kohm unit, gm*r held at one by the bias replica
xrln vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=1.4  $ same unit

* pair and tail
xmip outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ same as the replica in the bias cell
xmin outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ same as xmip
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ten tail units, 136 uA

* delay trim
xc0p outp k0p sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4  $ 4.8 fF, one trim step
xs0p k0p trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ron*c under 10 ps
xc0n outn k0n sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4  $ same as xc0p
xs0n k0n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as xs0p
xc1p outp k1p sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04  $ two steps
xs1p k1p trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ scaled with its capacitor
xc1n outn k1n sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04  $ same as xc1p
xs1n k1n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xs1p
xc2p outp k2p sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95  $ four steps
xs2p k2p trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ scaled with its capacitor
xc2n outn k2n sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95  $ same as xc2p
xs2n k2n trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ same as xs2p

cwp outp vss 3f  $ wire estimate
cwn outn vss 3f  $ wire estimate
.ends
