* bond wires, pads and board supplies of the victim and its two neighbours

.subckt package a_vic a_ag1 a_ag2 pad_vic pad_ag1 pad_ag2 vss_chip vdd_vic_chip vdd_ag_chip
+ vdd_vic_source vdd_ag_source

* signal bonds, 400 um of 25 um gold (0.1 ohm allows for skin effect at a few GHz)
* every bond carries 200 ohm of loss across its inductance. Undamped, the three bond
* families and the on-chip decoupling left ngspice unable to take the first time step.
rbond_vic a_vic wire_vic 0.1
lbond_vic wire_vic pad_vic 0.4n
rdamp_vic wire_vic pad_vic 200
rbond_ag1 a_ag1 wire_ag1 0.1
lbond_ag1 wire_ag1 pad_ag1 0.4n
rdamp_ag1 wire_ag1 pad_ag1 200
rbond_ag2 a_ag2 wire_ag2 0.1
lbond_ag2 wire_ag2 pad_ag2 0.4n
rdamp_ag2 wire_ag2 pad_ag2 200

* the neighbours sit on either side of the victim, so they couple to each other weakly
kvic_ag1 lbond_vic lbond_ag1 0.1
kvic_ag2 lbond_vic lbond_ag2 0.1
kag1_ag2 lbond_ag1 lbond_ag2 0.03

cpad_ag1 pad_vic pad_ag1 15f
cpad_ag2 pad_vic pad_ag2 15f

* ground bond shared by the three channels
rbond_vss vss_chip wire_vss 0.1
lbond_vss wire_vss 0 0.4n
rdamp_vss wire_vss 0 200

* supply bonds
rbond_vdd_vic vdd_vic_board wire_vdd_vic 0.1
lbond_vdd_vic wire_vdd_vic vdd_vic_chip 0.4n
rdamp_vdd_vic wire_vdd_vic vdd_vic_chip 200
rbond_vdd_ag vdd_ag_board wire_vdd_ag 0.1
lbond_vdd_ag wire_vdd_ag vdd_ag_chip 0.4n
rdamp_vdd_ag wire_vdd_ag vdd_ag_chip 200

* supply planes, about 1 nH of vias and plane pair from the regulator's bulk capacitor to the
* 0402 beside the package. The 1 ohm across each stands for the plane loss and the bulk
* capacitor's esr, and holds the anti-resonance with the 0402 near 60 MHz to a q of about 2.
lplane_vic vdd_vic_source vdd_vic_board 1n
rplane_vic vdd_vic_source vdd_vic_board 1
lplane_ag vdd_ag_source vdd_ag_board 1n
rplane_ag vdd_ag_source vdd_ag_board 1

* board decoupling, 4.7 nF 0402 with its esr and esl
cboard_vic vdd_vic_board esl_vic 4.7n
lboard_vic esl_vic esr_vic 0.4n
rboard_vic esr_vic 0 0.03
cboard_ag vdd_ag_board esl_ag 4.7n
lboard_ag esl_ag esr_ag 0.4n
rboard_ag esr_ag 0 0.03
.ends package
