* supplies, clock drivers, FFE and the four slicers that drive the demultiplexer benches

vdd vdd 0 {vdd}
iref vdd ibias 20u
xbias ibias vbn vbn_ffe vcm_ffe vdd 0 bias

.subckt benchinv a y vdd vss wn=0.84 wp=1.68
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* clock driver sized like the last two stages of cml2cmos
.subckt ckdrive src ck vdd vss
rsrc src a 100
x3 a b vdd vss benchinv wn=2 wp=4
x4 b ck vdd vss benchinv wn=5 wp=10
cwck ck vss 10f
.ends

* ckd rises at the slicer pins near 0.55n + k ns and cke a quarter period later, and all
* four stay low until the control section starts them
vckd sckd 0 pulse(0 0 0.45n 40p 40p 460p 1n)
vckdb sckdb 0 pulse(0 0 0.95n 40p 40p 460p 1n)
vcke scke 0 pulse(0 0 0.7n 40p 40p 460p 1n)
vckeb sckeb 0 pulse(0 0 1.2n 40p 40p 460p 1n)
xdrd sckd ckd vdd 0 ckdrive
xdrdb sckdb ckdb vdd 0 ckdrive
xdre scke cke vdd 0 ckdrive
xdreb sckeb ckeb vdd 0 ckdrive

* data and edge inputs, each the ffe summer stage at the top tap code behind the coupling
* network and one delay stage, so the slicers see the ffe's own output level and
* resistance. The pattern enters as a differential current into the summer outputs.
vsp sp 0 0.8
vsn sn 0 0.8
rsp sp fip 400
rsn sn fin 400
vtap tap 0 {vdd}
vd0 dly0 0 {vdd}
vd2 dly2 0 0
xaccd fip fin xpd xnd vcm_ffe vdd 0 ffe_acc
xdlyd xpd xnd dpd dnd dly0 dly0 dly2 vbn_ffe vdd 0 ffe_buf
xsumd xpd xnd dpd dnd dinp dinn tap tap tap tap vbn_ffe vdd 0 ffe_sum
xacce fip fin xpe xne vcm_ffe vdd 0 ffe_acc
xdlye xpe xne dpe dne dly0 dly0 dly2 vbn_ffe vdd 0 ffe_buf
xsume xpe xne dpe dne einp einn tap tap tap tap vbn_ffe vdd 0 ffe_sum

* prbs7 (x^7+x^6+1, seed all ones): data bit n centred on the sampling instant
* 0.55n + n*0.5n, and the edge sample before it, prbs7 bit n+50, centred 250 ps earlier
vpatd patd 0 pwl(
+ 0.000n -1 3.285n -1 3.315n 1 3.785n 1 3.815n -1 6.285n -1 6.315n 1 7.285n 1 7.315n -1
+ 9.285n -1 9.315n 1 9.785n 1 9.815n -1 10.285n -1 10.315n 1 10.785n 1 10.815n -1 12.285n -1
+ 12.315n 1 14.285n 1 14.315n -1 15.285n -1 15.315n 1 15.785n 1 15.815n -1 17.285n -1 17.315n 1
+ 17.785n 1 17.815n -1 18.285n -1 18.315n 1 19.285n 1 19.315n -1 20.285n -1 20.315n 1 21.785n 1
+ 21.815n -1 22.285n -1 22.315n 1 22.785n 1 22.815n -1 23.285n -1 23.315n 1 23.785n 1 23.815n -1
+ 24.785n -1 24.815n 1 27.285n 1 27.315n -1 27.785n -1 27.815n 1 28.285n 1 28.315n -1 30.285n -1
+ 30.315n 1 31.785n 1 31.815n -1 33.285n -1 33.315n 1 33.785n 1 33.815n -1 34.785n -1 34.815n 1
+ 35.285n 1 35.315n -1 36.285n -1 36.315n 1 37.285n 1 37.315n -1 37.785n -1 37.815n 1 38.785n 1
+ 38.815n -1 39.285n -1 39.315n 1 39.785n 1 39.815n -1 40.285n -1 40.315n 1 41.285n 1 41.315n -1
+ 41.785n -1 41.815n 1 43.785n 1 43.815n -1 44.285n -1 44.315n 1 45.285n 1 45.315n -1 46.785n -1
+ 46.815n 1 47.785n 1 47.815n -1 48.285n -1 48.315n 1 48.785n 1 48.815n -1 49.785n -1 49.815n 1
+ 50.285n 1 50.315n -1 50.785n -1 50.815n 1
+ )
vpate pate 0 pwl(
+ 0.000n 1 2.035n 1 2.065n -1 2.535n -1 2.565n 1 3.035n 1 3.065n -1 5.035n -1 5.065n 1 6.535n 1
+ 6.565n -1 8.035n -1 8.065n 1 8.535n 1 8.565n -1 9.535n -1 9.565n 1 10.035n 1 10.065n -1
+ 11.035n -1 11.065n 1 12.035n 1 12.065n -1 12.535n -1 12.565n 1 13.535n 1 13.565n -1 14.035n -1
+ 14.065n 1 14.535n 1 14.565n -1 15.035n -1 15.065n 1 16.035n 1 16.065n -1 16.535n -1 16.565n 1
+ 18.535n 1 18.565n -1 19.035n -1 19.065n 1 20.035n 1 20.065n -1 21.535n -1 21.565n 1 22.535n 1
+ 22.565n -1 23.035n -1 23.065n 1 23.535n 1 23.565n -1 24.535n -1 24.565n 1 25.035n 1 25.065n -1
+ 25.535n -1 25.565n 1 27.035n 1 27.065n -1 27.535n -1 27.565n 1 29.035n 1 29.065n -1 30.035n -1
+ 30.065n 1 31.035n 1 31.065n -1 32.035n -1 32.065n 1 32.535n 1 32.565n -1 33.035n -1 33.065n 1
+ 33.535n 1 33.565n -1 34.035n -1 34.065n 1 34.535n 1 34.565n -1 35.035n -1 35.065n 1 38.535n 1
+ 38.565n -1 41.535n -1 41.565n 1 42.035n 1 42.065n -1 44.535n -1 44.565n 1 45.535n 1 45.565n -1
+ 47.535n -1 47.565n 1 48.035n 1 48.065n -1 48.535n -1 48.565n 1 49.035n 1 49.065n -1 50.535n -1
+ 50.565n 1
+ )
gdata dinn dinp patd 0 0
gedge einn einp pate 0 0
ioffd dinn dinp dc 0
ioffe einn einp dc 0

* de and do decide data on ckd and ckdb, ee and eo edges on cke and ckeb, all at code 0
vcode code 0 0
xslde dinp dinn ckd q_de qb_de code code code code code code code vbn vdd 0 slicer
xsldo dinp dinn ckdb q_do qb_do code code code code code code code vbn vdd 0 slicer
xslee einp einn cke q_ee qb_ee code code code code code code code vbn vdd 0 slicer
xsleo einp einn ckeb q_eo qb_eo code code code code code code code vbn vdd 0 slicer
cqbde qb_de 0 2f
cqbdo qb_do 0 2f
cqbee qb_ee 0 2f
cqbeo qb_eo 0 2f
