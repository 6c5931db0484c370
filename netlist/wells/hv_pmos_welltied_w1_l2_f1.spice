* well junctions of hv_pmos_welltied_w1_l2_f1
* written by checks/well_junctions.tcl from layout/hv_pmos_welltied_w1_l2_f1.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt hv_pmos_welltied_w1_l2_f1_wells W SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* W: n-well on the substrate, 12.8512 um2, 15.16 um
xW W SUB ddnwpsub ab=12.8512p pb=15.16u
.ends
