* hv_pmos_welltied_w60_l0p5_f6
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt hv_pmos_welltied_w60_l0p5_f6 D G S W
XMP D G S W sg13_hv_pmos w=60u l=0.5u ng=6 m=1
.ends
