* node_caps case: the larger coupling of A listed first
.subckt caps A B C VSS
C1 A B 3f
C2 A C 2f
.ends
