* well junctions of lv_delay_nor_n4_d2_l2_c1
* written by checks/well_junctions.tcl from layout/lv_delay_nor_n4_d2_l2_c1.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt lv_delay_nor_n4_d2_l2_c1_wells VDD SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* VDD: n-well on the substrate, 49.0212 um2, 38.16 um
xVDD VDD SUB ddnwpsub ab=49.0212p pb=38.16u
.ends
