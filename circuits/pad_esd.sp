.subckt pad_esd pad vdd vss
* rs_int=0 on both diodes. The kit's series resistance is a few picoohm at these areas, and the
* internal node it adds moved the ffe output by 10 to 18 mV with the transient's time step.
* 7.1 um square n+ diode, about 55 fF at 0.6 V reverse bias
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=50.41 perim=28.4 rs_int=0
* 10 um square p+ diode, about 55 fF at 1.2 V reverse bias
xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=40 rs_int=0
* wire estimate: 60 um square pad on met5 over met4, nothing below
cwpad pad vss 40f
.ends
