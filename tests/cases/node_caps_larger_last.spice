* node_caps case: the larger coupling of A listed last
.subckt caps A B C VSS
C1 A C 2f
C2 A B 3f
.ends
