* ------------------------------------------------------------------------------
* xschem_netlist_duplicate.spice   not self-contained: a cell defined twice
* ------------------------------------------------------------------------------
.subckt toy A B
X1 A B cell_a
.ends

.subckt cell_a P Q
XM P Q P Q sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt cell_a P Q
XM P Q P Q sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
