.subckt tspc_dff d clk q vdd vss

* input stage, transparent while clk is low
xmp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair charging x sets the setup time, widened for the retiming stages
xmp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same width as xmp1
xmn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ single device, minimum width is fast enough

* precharged evaluation stage
xmp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ precharge has a full low phase
xmn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast discharge of y keeps the qb dip small
xmn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmn2

* clocked output stage
xmp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ restores qb after the clock-edge dip
xmn4 qb y n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow to limit the dip while y falls
xmn5 n3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow for the same reason

* output inverter
xmp5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one flop input and a short wire
xmn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ balanced with xmp5

cwx x vss 0.3f $ wire estimate
cwy y vss 0.3f $ wire estimate
cwqb qb vss 0.3f $ wire estimate
cwq q vss 2f $ wire estimate

.ends
