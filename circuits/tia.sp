.subckt tia in out vdd vss
* 32 um total, so about 2.2 mA at the tt trip point and 28 mS with the pfet
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 160 um total to meet the nfet near mid-supply, because the pfet carries only 13 uA/um there
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
* rf 479 ohm: 115 ohm of heads plus 364 ohm of body at w=2.85 um
xrf in out vss sky130_fd_pr__res_high_po_2p85 l=2.95
* wire estimate: input and output met1/met2 straps
cwin in vss 5f
cwout out vss 8f
.ends
