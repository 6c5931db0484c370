v {xschem version=3.4.7 file_version=1.2
* lv_delay_nor_n6_d4_l2_c1p5_fall.sch
* written by xschem/write_symbols.tcl from netlist/lv_delay_nor_n6_d4_l2_c1p5_fall.spice
}
G {}
K {}
V {}
S {}
E {}
C {lv_delay_n6_d4_l2_c1p5_fall.sym} 170 0 0 0 {name=XDELAY}
C {devices/lab_pin.sym} 90 -10 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 90 10 0 0 {name=l2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 250 -10 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 250 10 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lv_nor2_d4.sym} 510 0 0 0 {name=XNOR}
C {devices/lab_pin.sym} 430 -20 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 430 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 430 20 0 0 {name=l7 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 590 -10 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 590 10 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -140 0 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -140 40 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -140 80 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -140 120 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -140 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -140 200 0 0 {name=p6 lab=VSS}
