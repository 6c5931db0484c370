* well junctions of lv_nor2_d2
* written by checks/well_junctions.tcl from layout/lv_nor2_d2.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt lv_nor2_d2_wells VDD SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* VDD: n-well on the substrate, 11.475 um2, 13.62 um
xVDD VDD SUB ddnwpsub ab=11.475p pb=13.62u
.ends
