* behavioural stand-in: y = 2 (x - 0.4 x(t - 500 ps)), 4 ghz pole
.subckt ffe inp inn outp outn tap0 tap1 tap2 tap3 dly0 dly1 dly2 vbn_ffe vcm_ffe vdd vss
bx xs vss v = v(inp) - v(inn)
rs xs x 50
ld0 x l0 2.5n
cd0 l0 vss 1p
ld1 l0 l1 2.5n
cd1 l1 vss 1p
ld2 l1 l2 2.5n
cd2 l2 vss 1p
ld3 l2 l3 2.5n
cd3 l3 vss 1p
ld4 l3 l4 2.5n
cd4 l4 vss 1p
ld5 l4 l5 2.5n
cd5 l5 vss 1p
ld6 l5 l6 2.5n
cd6 l6 vss 1p
ld7 l6 l7 2.5n
cd7 l7 vss 1p
ld8 l7 l8 2.5n
cd8 l8 vss 1p
ld9 l8 xd 2.5n
cd9 xd vss 1p
rt xd vss 50
bp rp vss v = 1.5 + (2*v(x) - 0.8*2*v(xd))
bn rn vss v = 1.5 - (2*v(x) - 0.8*2*v(xd))
r1 rp outp 100
r2 rn outn 100
c1 outp vss 0.4p
c2 outn vss 0.4p
.ends
