* behavioural stand-in
.subckt bias ibias vbn vbn_ffe vcm_ffe vdd vss
rin ibias vss 30k
vbn vbn vss 0.6
vbf vbn_ffe vss 0.6
vcm vcm_ffe vss 1.05
.ends
