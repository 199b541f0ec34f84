.subckt demux q_de q_do q_ee q_eo ckd ckdb d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk_div4 vdd vss

* local clocks, each taken from the opposite phase
xckd ckdb ckdl vdd vss ckinv
xckdb ckd ckdbl vdd vss ckinv

* dividers
xdiv2 ckdl c2 c2b vdd vss tspc_div2
xdiv4 c2 c4 c4b vdd vss tspc_div2
xout0 c4b clk_div4 vdd vss ckinv
xout1 c4b clk_div4 vdd vss ckinv

* retiming, half a period after each decision
xrde q_de ckdbl sde vdd vss tspc_dff
xreo q_eo ckdbl seo vdd vss tspc_dff
xrdo q_do ckdl rdo vdd vss tspc_dff
xree q_ee ckdl ree vdd vss tspc_dff

* ckd group onto ckdb
xado rdo ckdbl sdo vdd vss tspc_dff
xaee ree ckdbl see vdd vss tspc_dff

* first 1:2 stage
xfde0 sde c2 ade vdd vss tspc_dff
xfde1 sde c2b ude1 vdd vss tspc_dff
xfde2 ade c2b ude0 vdd vss tspc_dff
xfdo0 sdo c2 ado vdd vss tspc_dff
xfdo1 sdo c2b udo1 vdd vss tspc_dff
xfdo2 ado c2b udo0 vdd vss tspc_dff
xfee0 see c2 aee vdd vss tspc_dff
xfee1 see c2b uee1 vdd vss tspc_dff
xfee2 aee c2b uee0 vdd vss tspc_dff
xfeo0 seo c2 aeo vdd vss tspc_dff
xfeo1 seo c2b ueo1 vdd vss tspc_dff
xfeo2 aeo c2b ueo0 vdd vss tspc_dff

* second 1:2 stage, outputs launched on c4b
xgdo00 udo0 c4 bdo0 vdd vss tspc_dff
xgdo01 udo0 c4b d4 vdd vss tspc_dff
xgdo02 bdo0 c4b d0 vdd vss tspc_dff
xgdo10 udo1 c4 bdo1 vdd vss tspc_dff
xgdo11 udo1 c4b d6 vdd vss tspc_dff
xgdo12 bdo1 c4b d2 vdd vss tspc_dff
xgde00 ude0 c4 bde0 vdd vss tspc_dff
xgde01 ude0 c4b d5 vdd vss tspc_dff
xgde02 bde0 c4b d1 vdd vss tspc_dff
xgde10 ude1 c4 bde1 vdd vss tspc_dff
xgde11 ude1 c4b d7 vdd vss tspc_dff
xgde12 bde1 c4b d3 vdd vss tspc_dff
xgee00 uee0 c4 bee0 vdd vss tspc_dff
xgee01 uee0 c4b e4 vdd vss tspc_dff
xgee02 bee0 c4b e0 vdd vss tspc_dff
xgee10 uee1 c4 bee1 vdd vss tspc_dff
xgee11 uee1 c4b e6 vdd vss tspc_dff
xgee12 bee1 c4b e2 vdd vss tspc_dff
xgeo00 ueo0 c4 beo0 vdd vss tspc_dff
xgeo01 ueo0 c4b e5 vdd vss tspc_dff
xgeo02 beo0 c4b e1 vdd vss tspc_dff
xgeo10 ueo1 c4 beo1 vdd vss tspc_dff
xgeo11 ueo1 c4b e7 vdd vss tspc_dff
xgeo12 beo1 c4b e3 vdd vss tspc_dff

.ends
