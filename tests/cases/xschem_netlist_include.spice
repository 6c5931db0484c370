* ------------------------------------------------------------------------------
* xschem_netlist_include.spice   not self-contained: an include
* ------------------------------------------------------------------------------
.subckt toy A B
.include cell_b.spice
X1 A B cell_a
.ends

.subckt cell_a P Q
XM P Q P Q sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
