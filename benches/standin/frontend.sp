* behavioural stand-in: ideal virtual-ground tia, 400 ohm, 2 ghz pole
.subckt frontend pad outp outn vdd vss
cac pad in 50p
vsense in vg 0
vvg vg vss 0.8
bout raw vss v = 0.8 - 400*i(vsense)
rout raw outp 100
cout outp vss 0.8p
vrep outn vss 0.8
.ends
