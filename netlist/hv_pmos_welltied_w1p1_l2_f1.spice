* hv_pmos_welltied_w1p1_l2_f1
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt hv_pmos_welltied_w1p1_l2_f1 D G S W
XMP D G S W sg13_hv_pmos w=1.1u l=2u ng=1 m=1
.ends
