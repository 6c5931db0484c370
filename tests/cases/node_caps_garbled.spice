* node_caps case: a value that does not parse
.subckt caps A B
C1 A B 2x
.ends
