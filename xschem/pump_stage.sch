v {xschem version=3.4.7 file_version=1.2
* pump_stage.sch
* written by xschem/write_schematic.tcl from xschem/pump_stage.tcl
}
G {}
K {}
V {}
S {}
E {}
C {cmim_array_w9p2_l9p2_r4_c5.sym} 180 0 0 0 {name=XC}
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=OPREV}
C {hv_pmos_welltied_w60_l0p5_f6.sym} 540 0 0 0 {name=XMP1}
C {devices/lab_pin.sym} 460 -10 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 460 10 0 0 {name=l4 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l5 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 620 10 0 1 {name=l6 sig_type=std_logic lab=A}
C {hv_pmos_welltied_w100_l0p5_f10.sym} 900 0 0 0 {name=XMP2}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l7 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 820 10 0 0 {name=l8 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 980 -10 0 1 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 980 10 0 1 {name=l10 sig_type=std_logic lab=A}
C {hv_switch_pair_w10_l0p6_f2.sym} 1260 0 0 0 {name=XMN}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l11 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 1180 -10 0 0 {name=l12 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1180 10 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l14 sig_type=std_logic lab=CGND}
C {devices/lab_pin.sym} 1340 -20 0 1 {name=l15 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l16 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1340 20 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {hv_switch_pair_w5_l0p6_f1.sym} 180 160 0 0 {name=XPD1}
C {devices/lab_pin.sym} 100 130 0 0 {name=l18 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 100 150 0 0 {name=l19 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 100 170 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 190 0 0 {name=l21 sig_type=std_logic lab=CVDD}
C {devices/lab_pin.sym} 260 140 0 1 {name=l22 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 260 160 0 1 {name=l23 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 260 180 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {hv_pmos_welltied_w4_l0p5_f1.sym} 540 160 0 0 {name=XPU1}
C {devices/lab_pin.sym} 460 150 0 0 {name=l25 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 460 170 0 0 {name=l26 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 620 150 0 1 {name=l27 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 170 0 1 {name=l28 sig_type=std_logic lab=A}
C {hv_switch_pair_w20_l0p6_f4.sym} 900 160 0 0 {name=XPD2}
C {devices/lab_pin.sym} 820 130 0 0 {name=l29 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 820 150 0 0 {name=l30 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 820 170 0 0 {name=l31 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 820 190 0 0 {name=l32 sig_type=std_logic lab=CCPL}
C {devices/lab_pin.sym} 980 140 0 1 {name=l33 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 980 160 0 1 {name=l34 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 980 180 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {hv_switch_pair_w2_l0p6_f1.sym} 1260 160 0 0 {name=XHLD2}
C {devices/lab_pin.sym} 1180 130 0 0 {name=l36 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l37 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l38 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1180 190 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 140 0 1 {name=l40 sig_type=std_logic lab=OPREV}
C {devices/lab_pin.sym} 1340 160 0 1 {name=l41 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1340 180 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {hv_pmos_welltied_w1p1_l2_f1.sym} 180 320 0 0 {name=XPU2}
C {devices/lab_pin.sym} 100 310 0 0 {name=l43 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 100 330 0 0 {name=l44 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 260 310 0 1 {name=l45 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 330 0 1 {name=l46 sig_type=std_logic lab=A}
C {hv_pmos_welltied_w30_l0p5_f3.sym} 540 320 0 0 {name=XRS}
C {devices/lab_pin.sym} 460 310 0 0 {name=l47 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 460 330 0 0 {name=l48 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 310 0 1 {name=l49 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 330 0 1 {name=l50 sig_type=std_logic lab=A}
C {hv_pmos_welltied_w4_l0p5_f1.sym} 900 320 0 0 {name=XPXO}
C {devices/lab_pin.sym} 820 310 0 0 {name=l51 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l52 sig_type=std_logic lab=O}
C {devices/lab_pin.sym} 980 310 0 1 {name=l53 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 980 330 0 1 {name=l54 sig_type=std_logic lab=A}
C {hv_pmos_welltied_w1p1_l2_f1.sym} 1260 320 0 0 {name=XPX}
C {devices/lab_pin.sym} 1180 310 0 0 {name=l55 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 330 0 0 {name=l56 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1340 310 0 1 {name=l57 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1340 330 0 1 {name=l58 sig_type=std_logic lab=A}
C {hv_switch_pair_w5_l0p6_f1.sym} 180 480 0 0 {name=XNX}
C {devices/lab_pin.sym} 100 450 0 0 {name=l59 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 100 470 0 0 {name=l60 sig_type=std_logic lab=MX}
C {devices/lab_pin.sym} 100 490 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 510 0 0 {name=l62 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 260 460 0 1 {name=l63 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 260 480 0 1 {name=l64 sig_type=std_logic lab=MX}
C {devices/lab_pin.sym} 260 500 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -160 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -160 40 0 0 {name=p2 lab=O}
C {devices/iopin.sym} -160 80 0 0 {name=p3 lab=OPREV}
C {devices/iopin.sym} -160 120 0 0 {name=p4 lab=LO}
C {devices/iopin.sym} -160 160 0 0 {name=p5 lab=MID}
C {devices/ipin.sym} -160 200 0 0 {name=p6 lab=TAP}
C {devices/ipin.sym} -160 240 0 0 {name=p7 lab=PRE}
C {devices/ipin.sym} -160 280 0 0 {name=p8 lab=CGND}
C {devices/ipin.sym} -160 320 0 0 {name=p9 lab=CCPL}
C {devices/ipin.sym} -160 360 0 0 {name=p10 lab=CVDD}
C {devices/ipin.sym} -160 400 0 0 {name=p11 lab=RST}
C {devices/iopin.sym} -160 440 0 0 {name=p12 lab=VSS}
