* lv_nor2_d1
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt lv_nor2_d1 A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPA S A VDD VDD sg13_lv_pmos w=0.9u l=0.2u ng=1 m=1
XPB Y B S VDD sg13_lv_pmos w=0.9u l=0.2u ng=1 m=1
.ends
