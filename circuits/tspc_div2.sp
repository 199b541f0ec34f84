.subckt tspc_div2 clk q qb vdd vss

* input stage, fed back from the inverted state node s
xmp1 n1 s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair charges x within half a period
xmp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same width as xmp1
xmn1 x s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ single device, minimum width is fast enough

* precharged evaluation stage
xmp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ precharge has a full low phase
xmn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast discharge of y
xmn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmn2

* state node
xmp4 s y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ s carries both output buffers and the feedback
xmn4 s y n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair matched to xmp4
xmn5 n3 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same width as xmn4

* output buffers, qb one small inverter later than q
xmp5 q s vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ up to 16 flop clock pins and a wire
xmn6 q s vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balanced with xmp5
xmp6 a s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives only the qb buffer
xmn7 a s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ balanced with xmp6
xmp7 qb a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same load as q
xmn8 qb a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balanced with xmp7

cwx x vss 0.3f $ wire estimate
cwy y vss 0.3f $ wire estimate
cws s vss 0.5f $ wire estimate
cwa a vss 0.3f $ wire estimate
cwq q vss 10f $ wire estimate
cwqb qb vss 10f $ wire estimate

.ends
