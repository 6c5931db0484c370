* hv_pmos_welltied_w4_l0p5_f1
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt hv_pmos_welltied_w4_l0p5_f1 D G S W
XMP D G S W sg13_hv_pmos w=4u l=0.5u ng=1 m=1
.ends
