* ------------------------------------------------------------------------------
* xschem_netlist_undefined.spice   not self-contained: a cell that nothing defines
* ------------------------------------------------------------------------------
.subckt toy A B
X1 A B cell_a
X2 A B cell_b
.ends

.subckt cell_a P Q
XM P Q P Q sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
