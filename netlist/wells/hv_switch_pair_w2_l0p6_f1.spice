* well junctions of hv_switch_pair_w2_l0p6_f1
* written by checks/well_junctions.tcl from layout/hv_switch_pair_w2_l0p6_f1.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt hv_switch_pair_w2_l0p6_f1_wells MID ISO SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* ISO: n-well and nBuLay on the substrate, 44.5136 um2, 26.7 um
* MID: p-well isolated by ISO, 12.0336 um2, 13.9 um
xISO MID ISO SUB isolbox ab=44.5136p pb=26.7u aw=12.0336p pw=13.9u
.ends
