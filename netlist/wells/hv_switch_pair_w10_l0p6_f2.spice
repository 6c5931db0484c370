* well junctions of hv_switch_pair_w10_l0p6_f2
* written by checks/well_junctions.tcl from layout/hv_switch_pair_w10_l0p6_f2.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt hv_switch_pair_w10_l0p6_f2_wells MID ISO SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* ISO: n-well and nBuLay on the substrate, 74.4342 um2, 34.66 um
* MID: p-well isolated by ISO, 29.2182 um2, 21.86 um
xISO MID ISO SUB isolbox ab=74.4342p pb=34.66u aw=29.2182p pw=21.86u
.ends
