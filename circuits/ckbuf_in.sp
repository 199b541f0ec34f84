.subckt ckbuf_in cki_p cki_n ckq_p ckq_n i_p i_n q_p q_n vbn vdd vss

* input termination
xrti cki_p cki_n vss sky130_fd_pr__res_high_po w=8 l=1.17 $ 100 ohm with heads, two 50 ohm lines
xrtq ckq_p ckq_n vss sky130_fd_pr__res_high_po w=8 l=1.17 $ 100 ohm with heads, two 50 ohm lines

* i buffer
xmi1 i_n cki_p ti vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov near 0.17 V, switches fully on 300 mV pin swing
xmi2 i_p cki_n ti vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov near 0.17 V, switches fully on 300 mV pin swing
xmti ti vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 units, 0.8 mA
xrli1 vdd i_p vss sky130_fd_pr__res_high_po w=2 l=1.85 $ 500 ohm, 400 mV step fully switches the interpolator pairs
xrli2 vdd i_n vss sky130_fd_pr__res_high_po w=2 l=1.85 $ 500 ohm, 400 mV step fully switches the interpolator pairs
cwi1 i_p vss 20f $ wire estimate, route to both interpolators
cwi2 i_n vss 20f $ wire estimate, route to both interpolators

* q buffer
xmq1 q_n ckq_p tq vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov near 0.17 V, switches fully on 300 mV pin swing
xmq2 q_p ckq_n tq vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov near 0.17 V, switches fully on 300 mV pin swing
xmtq tq vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 units, 0.8 mA
xrlq1 vdd q_p vss sky130_fd_pr__res_high_po w=2 l=1.85 $ 500 ohm, 400 mV step fully switches the interpolator pairs
xrlq2 vdd q_n vss sky130_fd_pr__res_high_po w=2 l=1.85 $ 500 ohm, 400 mV step fully switches the interpolator pairs
cwq1 q_p vss 20f $ wire estimate, route to both interpolators
cwq2 q_n vss 20f $ wire estimate, route to both interpolators

.ends
