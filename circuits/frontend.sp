.subckt frontend pad outp outn vdd vss
xesd pad vdd vss pad_esd
xcouple in pad vss accap
xmain in outp vdd vss tia
xreplica inr outn vdd vss tia
xdummy inr vdd vss tia_dummy
.ends
