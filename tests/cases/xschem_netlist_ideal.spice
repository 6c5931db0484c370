* ------------------------------------------------------------------------------
* xschem_netlist_ideal.spice   not self-contained: an ideal capacitor
* ------------------------------------------------------------------------------
.subckt toy A B
X1 A B cell_a
C1 A B 1p
.ends

.subckt cell_a P Q
XM P Q P Q sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
