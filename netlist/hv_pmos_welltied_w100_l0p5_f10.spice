* hv_pmos_welltied_w100_l0p5_f10
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt hv_pmos_welltied_w100_l0p5_f10 D G S W
XMP D G S W sg13_hv_pmos w=100u l=0.5u ng=10 m=1
.ends
