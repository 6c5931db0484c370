* well junctions of hv_pmos_welltied_w30_l0p5_f3
* written by checks/well_junctions.tcl from layout/hv_pmos_welltied_w30_l0p5_f3.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt hv_pmos_welltied_w30_l0p5_f3_wells W SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* W: n-well on the substrate, 61.0368 um2, 33.68 um
xW W SUB ddnwpsub ab=61.0368p pb=33.68u
.ends
