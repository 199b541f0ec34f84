.subckt ffe inp inn outp outn tap0 tap1 tap2 tap3 dly0 dly1 dly2 vbn_ffe vcm_ffe vdd vss

xacc inp inn xp xn vcm_ffe vdd vss ffe_acc

* one ui delay
xb1 xp xn d1p d1n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb2 d1p d1n d2p d2n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb3 d2p d2n d3p d3n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb4 d3p d3n d4p d4n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb5 d4p d4n d5p d5n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf

* last stage three buffers wide, because it drives the post-tap pairs
xb6a d5p d5n dp dn dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb6b d5p d5n dp dn dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb6c d5p d5n dp dn dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf

xsum xp xn dp dn outp outn tap0 tap1 tap2 tap3 vbn_ffe vdd vss ffe_sum
.ends
