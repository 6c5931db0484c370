* hv_pmos_welltied_w30_l0p5_f3
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt hv_pmos_welltied_w30_l0p5_f3 D G S W
XMP D G S W sg13_hv_pmos w=30u l=0.5u ng=3 m=1
.ends
