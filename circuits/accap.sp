.subckt accap top bot vss
* 28 plates of 30 um square, 50.9 pF, so 1.56 MHz with the 2 kohm anode resistor
xc top bot sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
* wire estimate: the met3 bottom plate over field (27500 um2 at 12.4 aF/um2 plus edges).
* the kit models the MIM as a bare area capacitor, so this parasitic is added here
cwbot bot vss 370f
* wire estimate: met4 strap from the top plates to the tia input
cwtop top vss 5f
.ends
