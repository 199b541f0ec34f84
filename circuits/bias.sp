.subckt bias ibias vbn vbn_ffe vcm_ffe vdd vss

* slice reference
xmref ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit device, 20 uA
xrref ibias vbn vss sky130_fd_pr__res_high_po w=0.69 l=1.4  $ ties gate to drain, carries no dc

* replica input, 20 uA down a string
xra vdd rip vss sky130_fd_pr__res_high_po w=0.69 l=5.47  $ 3.1 kohm, input common mode near the chain's
xrd rip rin vss sky130_fd_pr__res_high_po w=0.69 l=2.7  $ 1.8 kohm, 36 mV test step, small enough to read small-signal gain
xrsa rin ka vss sky130_fd_pr__res_xhigh_po w=0.35 l=9  $ same as xrsp, so all three sinks see one vds
xmka ka vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit sink

* replica ffe_buf
xrlp vdd rop vss sky130_fd_pr__res_high_po w=0.69 l=1.4  $ ffe_buf load
xrln vdd ron vss sky130_fd_pr__res_high_po w=0.69 l=1.4  $ ffe_buf load
xmip ron rip rt vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ ffe_buf input device
xmin rop rin rt vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ ffe_buf input device
xmrt rt vbn_ffe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ffe_buf tail

* level shift to the compare inputs
* the rop side drops the test step once more, so yn = yp exactly when the replica gain is one
xrdp rop ydp vss sky130_fd_pr__res_high_po w=0.69 l=2.74  $ xrd plus 1%, centres the chain gain over corners
xrsp ydp yp vss sky130_fd_pr__res_xhigh_po w=0.35 l=9  $ 65 kohm, compare inputs near 0.4 V
xrsn ron yn vss sky130_fd_pr__res_xhigh_po w=0.35 l=9  $ same as xrsp
xmkp yp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit sink
xmkn yn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit sink

* error amplifier, vbn_ffe rises while the replica gain is below one
xmob pb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit sink, amplifier bias
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bias diode
xmpt ot pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA tail
xmpa oa yn ot vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ long, residual error under 0.6 mV at the input
xmpo vbn_ffe yp ot vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as xmpa
xmna oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long for output resistance
xmno vbn_ffe oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xmna
xcc vbn_ffe vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, dominant pole together with the tail gates

* input common mode
xrcm1 vdd vcm_ffe vss sky130_fd_pr__res_xhigh_po w=0.35 l=18  $ divider top, vcm_ffe = 0.625 vdd at 5 uA
xrcm2 vcm_ffe vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=30  $ divider bottom
.ends
