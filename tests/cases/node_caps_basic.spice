* node_caps case: three nets and the ground, values in three notations
.subckt caps A B VSS
C1 A B 2f
C2 A VSS 1.5e-15
Cw3 B VSS 0.5f
C4 A C 0.003p
R1 A B 1k
.ends
