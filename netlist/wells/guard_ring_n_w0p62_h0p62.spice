* well junctions of guard_ring_n_w0p62_h0p62
* written by checks/well_junctions.tcl from layout/guard_ring_n_w0p62_h0p62.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt guard_ring_n_w0p62_h0p62_wells VDD SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* VDD: n-well on the substrate, 13.6032 um2, 17.44 um
xVDD VDD SUB ddnwpsub ab=13.6032p pb=17.44u
.ends
