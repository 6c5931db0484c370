* ------------------------------------------------------------------------------
* xschem_netlist_clean.spice   self-contained: one own cell, kit devices with m=1
* ------------------------------------------------------------------------------
.subckt toy A B
X1 A B cell_a
X2 B A cell_a
.ends

.subckt cell_a P Q
XM P Q P Q sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
