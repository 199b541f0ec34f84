.subckt ffe inp inn outp outn tap0 tap1 tap2 tap3 dly0 dly1 dly2 vbn_ffe vcm_ffe vdd vss

xacc inp inn xp xn vcm_ffe vdd vss ffe_acc

* one ui delay
xb1 xp xn d1p d1n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb2 d1p d1n d2p d2n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb3 d2p d2n d3p d3n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb4 d3p d3n d4p d4n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb5 d4p d4n d5p d5n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb6 d5p d5n d6p d6n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb7 d6p d6n d7p d7n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb8 d7p d7n d8p d8n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb9 d8p d8n d9p d9n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb10 d9p d9n d10p d10n dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf
xb11 d10p d10n dp dn dly0 dly1 dly2 vbn_ffe vdd vss ffe_buf

xsum xp xn dp dn outp outn tap0 tap1 tap2 tap3 vbn_ffe vdd vss ffe_sum
.ends
