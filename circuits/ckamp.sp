.subckt ckamp inp inn outp outn vbn vdd vss
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm near 2.5 mS, linear over the interpolator swing
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm near 2.5 mS, linear over the interpolator swing
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=25 mult=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units, 0.5 mA
xr1 vdd outp vss sky130_fd_pr__res_high_po w=1 l=2.52 $ 1.2 kohm, gain near 3 and cm 0.3 V below vdd
xr2 vdd outn vss sky130_fd_pr__res_high_po w=1 l=2.52 $ 1.2 kohm, gain near 3 and cm 0.3 V below vdd
xc1 outp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, 200 ps second pole after the interpolator sum
xc2 outn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, 200 ps second pole after the interpolator sum
cw1 outp vss 5f $ wire estimate
cw2 outn vss 5f $ wire estimate
.ends
