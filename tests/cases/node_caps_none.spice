* node_caps case: no capacitor at all
.subckt caps A B
R1 A B 1k
.ends
