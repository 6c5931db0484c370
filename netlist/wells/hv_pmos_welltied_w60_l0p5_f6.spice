* well junctions of hv_pmos_welltied_w60_l0p5_f6
* written by checks/well_junctions.tcl from layout/hv_pmos_welltied_w60_l0p5_f6.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt hv_pmos_welltied_w60_l0p5_f6_wells W SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* W: n-well on the substrate, 91.5552 um2, 38.96 um
xW W SUB ddnwpsub ab=91.5552p pb=38.96u
.ends
