* well junctions of hv_pmos_welltied_w100_l0p5_f10
* written by checks/well_junctions.tcl from layout/hv_pmos_welltied_w100_l0p5_f10.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt hv_pmos_welltied_w100_l0p5_f10_wells W SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* W: n-well on the substrate, 132.2464 um2, 46 um
xW W SUB ddnwpsub ab=132.2464p pb=46u
.ends
