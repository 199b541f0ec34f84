.subckt decap vdd vss
* 16 plates of 30 um square, about 29 pf of local decoupling behind the 0.4 nh supply and shared ground bonds
xc1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
.ends
