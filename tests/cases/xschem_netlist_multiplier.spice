* ------------------------------------------------------------------------------
* xschem_netlist_multiplier.spice   not self-contained: m= on an own subcircuit
* ------------------------------------------------------------------------------
.subckt toy A B
X1 A B cell_a m=2
.ends

.subckt cell_a P Q
XM P Q P Q sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
