* node_caps case: a capacitor with one net
.subckt caps A B
C1 A 2f
.ends
