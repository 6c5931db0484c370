* well junctions of hv_pmos_welltied_w1p1_l2_f1
* written by checks/well_junctions.tcl from layout/hv_pmos_welltied_w1p1_l2_f1.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt hv_pmos_welltied_w1p1_l2_f1_wells W SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* W: n-well on the substrate, 13.3532 um2, 15.36 um
xW W SUB ddnwpsub ab=13.3532p pb=15.36u
.ends
