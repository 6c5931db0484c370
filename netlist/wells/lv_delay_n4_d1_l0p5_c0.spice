* well junctions of lv_delay_n4_d1_l0p5_c0
* written by checks/well_junctions.tcl from layout/lv_delay_n4_d1_l0p5_c0.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt lv_delay_n4_d1_l0p5_c0_wells VDD SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* VDD: n-well on the substrate, 16.7994 um2, 17.1 um
xVDD VDD SUB ddnwpsub ab=16.7994p pb=17.1u
.ends
