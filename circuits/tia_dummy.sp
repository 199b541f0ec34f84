.subckt tia_dummy in vdd vss
* 528 fF to vss: photodiode, pad metal, n+ esd diode and accap bottom plate of the main input
xcs in vss sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
* 55 fF to vdd: the main input's p+ esd diode, so supply coupling matches
xcd in vdd sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
.ends
