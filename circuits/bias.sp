.subckt bias ibias vbn vbn_ffe vcm_ffe vdd vss

* slice reference
xmref ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit device, 20 uA
xrref ibias vbn vss sky130_fd_pr__res_high_po w=0.69 l=1.4  $ ties gate to drain, carries no dc

* constant-gm core for the delay chain
* the core sets gm*r of every chain stage, so its mismatch is common to the whole chain and is not averaged
* the cascodes hold both core drains near 0.25 V, so drain-induced barrier lowering cannot tilt the ratio
xm1 x1 vn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.18 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ channel length of the chain pair, so short-channel effects move both gm alike at every process and res corner
xc1 vn vc x1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 m=48 mult=48 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode, twice the width of xm1 to keep its vgs small at the core's current
xm2 x2 vn vr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.18 m=192 mult=192 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ k = 4
xc2 vx vc x2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 m=48 mult=48 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xc1
xrcga vr rg vss sky130_fd_pr__res_high_po w=2 l=3.6 m=12 mult=12  $ chain resistor unit, twelve pairs in parallel give a sixth of it
xrcgb rg vss vss sky130_fd_pr__res_high_po w=2 l=3.6 m=12 mult=12  $ second half of each pair
xrc1 vdd vc vss sky130_fd_pr__res_xhigh_po w=0.35 l=12  $ cascode gate near 0.56 vdd, keeps xc2 saturated at ss and -20 C
xrc2 vc vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=15  $ divider bottom
xpa vx vx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=48 mult=48 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ core mirror, regular pfet for its matching, sized with the core current so vx keeps xc2 saturated
xpb vn vx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=48 mult=48 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as xpa

* output to the tail units
xpo vbn_ffe vx vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=1 m=8 mult=8 ad=1.62 as=1.62 pd=11.78 ps=11.78  $ 45 um against 192 um, centres the chain gain, about 16 uA a tail unit at tt
xmd vbn_ffe vbn_ffe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ seven tail units, reference of every chain and summer tail

* start-up
* the core also rests at zero current, so a weak pull-up turns xss on until xm1 conducts
xsu vdd su vss sky130_fd_pr__res_xhigh_po w=0.35 l=80  $ about 2 uA
xsd su vn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pulls su low once the core runs, lvt so it does at ss and -20 C
xss vx su vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ injects core current while su is high

* input common mode
xrcm1 vdd vcm_ffe vss sky130_fd_pr__res_xhigh_po w=0.35 l=8  $ divider top, vcm_ffe = 0.8 vdd at 5 uA, room for the degeneration drop in the first stage
xrcm2 vcm_ffe vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=32  $ divider bottom
.ends
