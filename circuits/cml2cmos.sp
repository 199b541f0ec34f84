.subckt cml2cmos inp inn ck ckb vdd vss

* ck path from inp
xcap inp ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, much larger than the gate it drives
xrfp ap bp vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.4 $ 40 kohm, self bias at the trip point, settles in about 1 ns
xn1p bp ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for bandwidth, so the delay does not follow the code-dependent waveform
xp1p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for bandwidth, so the delay does not follow the code-dependent waveform
xn2p cp bp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second gain stage, taper 2, still near linear on the weakest code
xp2p cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second gain stage, taper 2, still near linear on the weakest code
xn3p dp cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reaches the rails and overrides the keeper
xp3p dp cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reaches the rails and overrides the keeper
xn4p ck dp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong, so a 15 fF load difference moves the edge little
xp4p ck dp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ strong, so a 15 fF load difference moves the edge little, rise matched to fall
cwap ap vss 2f $ wire estimate
cwbp bp vss 2f $ wire estimate
cwcp cp vss 2f $ wire estimate
cwdp dp vss 3f $ wire estimate

* ckb path from inn
xcan inn an sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, much larger than the gate it drives
xrfn an bn vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.4 $ 40 kohm, self bias at the trip point, settles in about 1 ns
xn1n bn an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for bandwidth, so the delay does not follow the code-dependent waveform
xp1n bn an vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for bandwidth, so the delay does not follow the code-dependent waveform
xn2n cn bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second gain stage, taper 2, still near linear on the weakest code
xp2n cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second gain stage, taper 2, still near linear on the weakest code
xn3n dn cn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reaches the rails and overrides the keeper
xp3n dn cn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reaches the rails and overrides the keeper
xn4n ckb dn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong, so a 15 fF load difference moves the edge little
xp4n ckb dn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ strong, so a 15 fF load difference moves the edge little, rise matched to fall
cwan an vss 2f $ wire estimate
cwbn bn vss 2f $ wire estimate
cwcn cn vss 2f $ wire estimate
cwdn dn vss 3f $ wire estimate

* keeper, each edge averages both paths so the duty cycle holds at 50 %
xnkp dn dp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a fifth of stage 3, pulls without overriding it
xpkp dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a fifth of stage 3, pulls without overriding it
xnkn dp dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a fifth of stage 3, pulls without overriding it
xpkn dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a fifth of stage 3, pulls without overriding it

.ends
