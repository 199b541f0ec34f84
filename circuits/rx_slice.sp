.subckt rx_slice pad_in ibias cki_p cki_n ckq_p ckq_n
+ tap0 tap1 tap2 tap3 dly0 dly1 dly2
+ off_de0 off_de1 off_de2 off_de3 off_de4 off_de5 off_de6
+ off_do0 off_do1 off_do2 off_do3 off_do4 off_do5 off_do6
+ off_ee0 off_ee1 off_ee2 off_ee3 off_ee4 off_ee5 off_ee6
+ off_eo0 off_eo1 off_eo2 off_eo3 off_eo4 off_eo5 off_eo6
+ pid_th0 pid_th1 pid_th2 pid_th3 pid_th4 pid_th5 pid_th6 pid_th7 pid_th8 pid_th9 pid_th10 pid_th11 pid_th12 pid_th13 pid_th14 pid_th15 pid_quad0 pid_quad1
+ pie_th0 pie_th1 pie_th2 pie_th3 pie_th4 pie_th5 pie_th6 pie_th7 pie_th8 pie_th9 pie_th10 pie_th11 pie_th12 pie_th13 pie_th14 pie_th15 pie_quad0 pie_quad1
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk_div4 vdd vss

* bias and data path
xbias ibias vbn vbn_ffe vcm_ffe vdd vss bias
xfe pad_in tia_main tia_rep vdd vss frontend
* the tia inverts, so the replica drives the positive ffe input
xffe tia_rep tia_main ffe_p ffe_n tap0 tap1 tap2 tap3 dly0 dly1 dly2 vbn_ffe vcm_ffe vdd vss ffe

* slicers
xsl_de ffe_p ffe_n ckd q_de qb_de off_de0 off_de1 off_de2 off_de3 off_de4 off_de5 off_de6 vbn vdd vss slicer
xsl_do ffe_p ffe_n ckdb q_do qb_do off_do0 off_do1 off_do2 off_do3 off_do4 off_do5 off_do6 vbn vdd vss slicer
xsl_ee ffe_p ffe_n cke q_ee qb_ee off_ee0 off_ee1 off_ee2 off_ee3 off_ee4 off_ee5 off_ee6 vbn vdd vss slicer
xsl_eo ffe_p ffe_n ckeb q_eo qb_eo off_eo0 off_eo1 off_eo2 off_eo3 off_eo4 off_eo5 off_eo6 vbn vdd vss slicer

* clocks and demultiplexer
xclk cki_p cki_n ckq_p ckq_n
+ pid_th0 pid_th1 pid_th2 pid_th3 pid_th4 pid_th5 pid_th6 pid_th7 pid_th8 pid_th9 pid_th10 pid_th11 pid_th12 pid_th13 pid_th14 pid_th15 pid_quad0 pid_quad1
+ pie_th0 pie_th1 pie_th2 pie_th3 pie_th4 pie_th5 pie_th6 pie_th7 pie_th8 pie_th9 pie_th10 pie_th11 pie_th12 pie_th13 pie_th14 pie_th15 pie_quad0 pie_quad1
+ ckd ckdb cke ckeb vbn vdd vss clocking
xdmx q_de q_do q_ee q_eo ckd ckdb d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk_div4 vdd vss demux

xdecap vdd vss decap
.ends
