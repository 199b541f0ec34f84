.subckt ckinv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four flop clock pins and a wire with edges near 50 ps
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xmp for a centred threshold
cwy y vss 5f $ wire estimate
.ends
