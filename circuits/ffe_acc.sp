.subckt ffe_acc inp inn outp outn vcm vdd vss
xcp inp outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, loses 3% into the ffe input capacitance
xcn inn outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ same as xcp
xrp outp vcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=12  $ about 88 kohm, corner near 1 MHz with xcp
xrn outn vcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=12  $ same as xrp
.ends
