v {xschem version=3.4.7 file_version=1.2
* pulse_pump.sch
* written by xschem/write_schematic.tcl from xschem/pulse_pump.tcl
}
G {}
K {}
V {}
S {}
E {}
C {lv_nor2_d1.sym} 220 0 0 0 {name=XIEN}
C {devices/lab_pin.sym} 140 -20 0 0 {name=l1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 20 0 0 {name=l3 sig_type=std_logic lab=nen}
C {devices/lab_pin.sym} 300 -10 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 10 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d2_l2_c1.sym} 660 0 0 0 {name=XRDY}
C {devices/lab_pin.sym} 580 -10 0 0 {name=l6 sig_type=std_logic lab=cgnd5}
C {devices/lab_pin.sym} 580 10 0 0 {name=l7 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 740 -10 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 10 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1100 0 0 0 {name=XIRDY}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l10 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l12 sig_type=std_logic lab=nready}
C {devices/lab_pin.sym} 1180 -10 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 10 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1540 0 0 0 {name=XSET}
C {devices/lab_pin.sym} 1460 -20 0 0 {name=l15 sig_type=std_logic lab=nen}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l16 sig_type=std_logic lab=nready}
C {devices/lab_pin.sym} 1460 20 0 0 {name=l17 sig_type=std_logic lab=set_req}
C {devices/lab_pin.sym} 1620 -10 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 10 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1980 0 0 0 {name=XRST}
C {devices/lab_pin.sym} 1900 -20 0 0 {name=l20 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l21 sig_type=std_logic lab=cvdd1}
C {devices/lab_pin.sym} 1900 20 0 0 {name=l22 sig_type=std_logic lab=reset_req}
C {devices/lab_pin.sym} 2060 -10 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 10 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2420 0 0 0 {name=XLQ}
C {devices/lab_pin.sym} 2340 -20 0 0 {name=l25 sig_type=std_logic lab=reset_req}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l26 sig_type=std_logic lab=enlb}
C {devices/lab_pin.sym} 2340 20 0 0 {name=l27 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 2500 -10 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 10 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 0 0 0 {name=XLQB}
C {devices/lab_pin.sym} 2780 -20 0 0 {name=l30 sig_type=std_logic lab=set_req}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l31 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 2780 20 0 0 {name=l32 sig_type=std_logic lab=enlb}
C {devices/lab_pin.sym} 2940 -10 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 10 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 3300 0 0 0 {name=XS5}
C {devices/lab_pin.sym} 3220 50 0 0 {name=l35 sig_type=std_logic lab=A5}
C {devices/lab_pin.sym} 3380 -40 0 1 {name=l36 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 3380 -20 0 1 {name=l37 sig_type=std_logic lab=O4}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l38 sig_type=std_logic lab=O3}
C {devices/lab_pin.sym} 3380 20 0 1 {name=l39 sig_type=std_logic lab=MID5}
C {devices/lab_pin.sym} 3220 -50 0 0 {name=l40 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -10 0 0 {name=l42 sig_type=std_logic lab=cgnd5}
C {devices/lab_pin.sym} 3220 10 0 0 {name=l43 sig_type=std_logic lab=ccpl5}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l44 sig_type=std_logic lab=cvdd5}
C {devices/lab_pin.sym} 3380 40 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3740 0 0 0 {name=XNF5}
C {devices/lab_pin.sym} 3660 -20 0 0 {name=l46 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 3660 0 0 0 {name=l47 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 3660 20 0 0 {name=l48 sig_type=std_logic lab=nf5}
C {devices/lab_pin.sym} 3820 -10 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 10 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 220 200 0 0 {name=XR5}
C {devices/lab_pin.sym} 140 180 0 0 {name=l51 sig_type=std_logic lab=nf5}
C {devices/lab_pin.sym} 140 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 220 0 0 {name=l53 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 300 190 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 210 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lv_delay_nor_n4_d1_l0p5_c0.sym} 660 200 0 0 {name=XDN5}
C {devices/lab_pin.sym} 580 180 0 0 {name=l56 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 580 200 0 0 {name=l57 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 580 220 0 0 {name=l58 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 740 180 0 1 {name=l59 sig_type=std_logic lab=cgnd5}
C {devices/lab_pin.sym} 740 200 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 220 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1100 200 0 0 {name=XNR5}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l62 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l64 sig_type=std_logic lab=nr5}
C {devices/lab_pin.sym} 1180 190 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 210 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1540 200 0 0 {name=XNB5}
C {devices/lab_pin.sym} 1460 180 0 0 {name=l67 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l69 sig_type=std_logic lab=nb5}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1980 200 0 0 {name=XCPL5}
C {devices/lab_pin.sym} 1900 180 0 0 {name=l72 sig_type=std_logic lab=nr5}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l73 sig_type=std_logic lab=nb5}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l74 sig_type=std_logic lab=ccpl5}
C {devices/lab_pin.sym} 2060 190 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 210 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 2420 200 0 0 {name=XSD5_1}
C {devices/lab_pin.sym} 2340 190 0 0 {name=l77 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 2340 210 0 0 {name=l78 sig_type=std_logic lab=s5_1}
C {devices/lab_pin.sym} 2500 190 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 210 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 2860 200 0 0 {name=XSD5_2}
C {devices/lab_pin.sym} 2780 190 0 0 {name=l81 sig_type=std_logic lab=s5_1}
C {devices/lab_pin.sym} 2780 210 0 0 {name=l82 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 2940 190 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 210 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3300 200 0 0 {name=XNE5}
C {devices/lab_pin.sym} 3220 180 0 0 {name=l85 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l87 sig_type=std_logic lab=ne5}
C {devices/lab_pin.sym} 3380 190 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 210 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3740 200 0 0 {name=XSVO5}
C {devices/lab_pin.sym} 3660 180 0 0 {name=l90 sig_type=std_logic lab=nr5}
C {devices/lab_pin.sym} 3660 200 0 0 {name=l91 sig_type=std_logic lab=ne5}
C {devices/lab_pin.sym} 3660 220 0 0 {name=l92 sig_type=std_logic lab=svo5}
C {devices/lab_pin.sym} 3820 190 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 210 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 220 400 0 0 {name=XCVD5}
C {devices/lab_pin.sym} 140 380 0 0 {name=l95 sig_type=std_logic lab=svo5}
C {devices/lab_pin.sym} 140 400 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 420 0 0 {name=l97 sig_type=std_logic lab=cvdd5}
C {devices/lab_pin.sym} 300 390 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 410 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 660 400 0 0 {name=XHO5}
C {devices/lab_pin.sym} 580 390 0 0 {name=l100 sig_type=std_logic lab=svo5}
C {devices/lab_pin.sym} 580 410 0 0 {name=l101 sig_type=std_logic lab=h5}
C {devices/lab_pin.sym} 740 390 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 410 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1100 400 0 0 {name=XNH5}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l104 sig_type=std_logic lab=h5}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l106 sig_type=std_logic lab=nh5}
C {devices/lab_pin.sym} 1180 390 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 410 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 1540 400 0 0 {name=XS4}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l109 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} 1620 360 0 1 {name=l110 sig_type=std_logic lab=O4}
C {devices/lab_pin.sym} 1620 380 0 1 {name=l111 sig_type=std_logic lab=O3}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l112 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l113 sig_type=std_logic lab=MID4}
C {devices/lab_pin.sym} 1460 350 0 0 {name=l114 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 390 0 0 {name=l116 sig_type=std_logic lab=cgnd4}
C {devices/lab_pin.sym} 1460 410 0 0 {name=l117 sig_type=std_logic lab=ccpl4}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l118 sig_type=std_logic lab=cvdd4}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1980 400 0 0 {name=XNF4}
C {devices/lab_pin.sym} 1900 380 0 0 {name=l120 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l121 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l122 sig_type=std_logic lab=nf4}
C {devices/lab_pin.sym} 2060 390 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 410 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2420 400 0 0 {name=XR4}
C {devices/lab_pin.sym} 2340 380 0 0 {name=l125 sig_type=std_logic lab=nh5}
C {devices/lab_pin.sym} 2340 400 0 0 {name=l126 sig_type=std_logic lab=nf4}
C {devices/lab_pin.sym} 2340 420 0 0 {name=l127 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 2500 390 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 410 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lv_delay_nor_n4_d1_l0p5_c0.sym} 2860 400 0 0 {name=XDN4}
C {devices/lab_pin.sym} 2780 380 0 0 {name=l130 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l131 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 2780 420 0 0 {name=l132 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 2940 380 0 1 {name=l133 sig_type=std_logic lab=cgnd4}
C {devices/lab_pin.sym} 2940 400 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 420 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3300 400 0 0 {name=XNR4}
C {devices/lab_pin.sym} 3220 380 0 0 {name=l136 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 420 0 0 {name=l138 sig_type=std_logic lab=nr4}
C {devices/lab_pin.sym} 3380 390 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 410 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3740 400 0 0 {name=XNB4}
C {devices/lab_pin.sym} 3660 380 0 0 {name=l141 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 3660 400 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 420 0 0 {name=l143 sig_type=std_logic lab=nb4}
C {devices/lab_pin.sym} 3820 390 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 410 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 220 600 0 0 {name=XCPL4}
C {devices/lab_pin.sym} 140 580 0 0 {name=l146 sig_type=std_logic lab=nr4}
C {devices/lab_pin.sym} 140 600 0 0 {name=l147 sig_type=std_logic lab=nb4}
C {devices/lab_pin.sym} 140 620 0 0 {name=l148 sig_type=std_logic lab=ccpl4}
C {devices/lab_pin.sym} 300 590 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 610 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 660 600 0 0 {name=XSD4_1}
C {devices/lab_pin.sym} 580 590 0 0 {name=l151 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 580 610 0 0 {name=l152 sig_type=std_logic lab=s4_1}
C {devices/lab_pin.sym} 740 590 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 610 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 1100 600 0 0 {name=XSD4_2}
C {devices/lab_pin.sym} 1020 590 0 0 {name=l155 sig_type=std_logic lab=s4_1}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l156 sig_type=std_logic lab=s4_2}
C {devices/lab_pin.sym} 1180 590 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 610 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 1540 600 0 0 {name=XSD4_3}
C {devices/lab_pin.sym} 1460 590 0 0 {name=l159 sig_type=std_logic lab=s4_2}
C {devices/lab_pin.sym} 1460 610 0 0 {name=l160 sig_type=std_logic lab=s4_3}
C {devices/lab_pin.sym} 1620 590 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 1980 600 0 0 {name=XSD4_4}
C {devices/lab_pin.sym} 1900 590 0 0 {name=l163 sig_type=std_logic lab=s4_3}
C {devices/lab_pin.sym} 1900 610 0 0 {name=l164 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 2060 590 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 610 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2420 600 0 0 {name=XNE4}
C {devices/lab_pin.sym} 2340 580 0 0 {name=l167 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 2340 600 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 620 0 0 {name=l169 sig_type=std_logic lab=ne4}
C {devices/lab_pin.sym} 2500 590 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 610 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 600 0 0 {name=XSVO4}
C {devices/lab_pin.sym} 2780 580 0 0 {name=l172 sig_type=std_logic lab=nr4}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l173 sig_type=std_logic lab=ne4}
C {devices/lab_pin.sym} 2780 620 0 0 {name=l174 sig_type=std_logic lab=svo4}
C {devices/lab_pin.sym} 2940 590 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 610 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3300 600 0 0 {name=XCVD4}
C {devices/lab_pin.sym} 3220 580 0 0 {name=l177 sig_type=std_logic lab=svo4}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 620 0 0 {name=l179 sig_type=std_logic lab=cvdd4}
C {devices/lab_pin.sym} 3380 590 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 610 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 3740 600 0 0 {name=XHO4}
C {devices/lab_pin.sym} 3660 590 0 0 {name=l182 sig_type=std_logic lab=svo4}
C {devices/lab_pin.sym} 3660 610 0 0 {name=l183 sig_type=std_logic lab=h4}
C {devices/lab_pin.sym} 3820 590 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 610 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 220 800 0 0 {name=XNH4}
C {devices/lab_pin.sym} 140 780 0 0 {name=l186 sig_type=std_logic lab=h4}
C {devices/lab_pin.sym} 140 800 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 820 0 0 {name=l188 sig_type=std_logic lab=nh4}
C {devices/lab_pin.sym} 300 790 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 810 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 660 800 0 0 {name=XS3}
C {devices/lab_pin.sym} 580 850 0 0 {name=l191 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 740 760 0 1 {name=l192 sig_type=std_logic lab=O3}
C {devices/lab_pin.sym} 740 780 0 1 {name=l193 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 740 800 0 1 {name=l194 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 740 820 0 1 {name=l195 sig_type=std_logic lab=MID3}
C {devices/lab_pin.sym} 580 750 0 0 {name=l196 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 580 770 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 790 0 0 {name=l198 sig_type=std_logic lab=cgnd3}
C {devices/lab_pin.sym} 580 810 0 0 {name=l199 sig_type=std_logic lab=ccpl3}
C {devices/lab_pin.sym} 580 830 0 0 {name=l200 sig_type=std_logic lab=cvdd3}
C {devices/lab_pin.sym} 740 840 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1100 800 0 0 {name=XNF3}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l202 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l203 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l204 sig_type=std_logic lab=nf3}
C {devices/lab_pin.sym} 1180 790 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 810 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1540 800 0 0 {name=XR3}
C {devices/lab_pin.sym} 1460 780 0 0 {name=l207 sig_type=std_logic lab=nh4}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l208 sig_type=std_logic lab=nf3}
C {devices/lab_pin.sym} 1460 820 0 0 {name=l209 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lv_delay_nor_n4_d1_l0p5_c0.sym} 1980 800 0 0 {name=XDN3}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l212 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l213 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1900 820 0 0 {name=l214 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2060 780 0 1 {name=l215 sig_type=std_logic lab=cgnd3}
C {devices/lab_pin.sym} 2060 800 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 820 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2420 800 0 0 {name=XNR3}
C {devices/lab_pin.sym} 2340 780 0 0 {name=l218 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 2340 800 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 820 0 0 {name=l220 sig_type=std_logic lab=nr3}
C {devices/lab_pin.sym} 2500 790 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 810 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 800 0 0 {name=XNB3}
C {devices/lab_pin.sym} 2780 780 0 0 {name=l223 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 820 0 0 {name=l225 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 2940 790 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 810 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3300 800 0 0 {name=XCPL3}
C {devices/lab_pin.sym} 3220 780 0 0 {name=l228 sig_type=std_logic lab=nr3}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l229 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 3220 820 0 0 {name=l230 sig_type=std_logic lab=ccpl3}
C {devices/lab_pin.sym} 3380 790 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 810 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d2_l2_c1.sym} 3740 800 0 0 {name=XSD3_1}
C {devices/lab_pin.sym} 3660 790 0 0 {name=l233 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 3660 810 0 0 {name=l234 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3820 790 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 810 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 220 1000 0 0 {name=XNE3}
C {devices/lab_pin.sym} 140 980 0 0 {name=l237 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 1020 0 0 {name=l239 sig_type=std_logic lab=ne3}
C {devices/lab_pin.sym} 300 990 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 660 1000 0 0 {name=XSVO3}
C {devices/lab_pin.sym} 580 980 0 0 {name=l242 sig_type=std_logic lab=nr3}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l243 sig_type=std_logic lab=ne3}
C {devices/lab_pin.sym} 580 1020 0 0 {name=l244 sig_type=std_logic lab=svo3}
C {devices/lab_pin.sym} 740 990 0 1 {name=l245 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1100 1000 0 0 {name=XCVD3}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l247 sig_type=std_logic lab=svo3}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1020 0 0 {name=l249 sig_type=std_logic lab=cvdd3}
C {devices/lab_pin.sym} 1180 990 0 1 {name=l250 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1010 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 1540 1000 0 0 {name=XHO3}
C {devices/lab_pin.sym} 1460 990 0 0 {name=l252 sig_type=std_logic lab=svo3}
C {devices/lab_pin.sym} 1460 1010 0 0 {name=l253 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l254 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1980 1000 0 0 {name=XNH3}
C {devices/lab_pin.sym} 1900 980 0 0 {name=l256 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1020 0 0 {name=l258 sig_type=std_logic lab=nh3}
C {devices/lab_pin.sym} 2060 990 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1010 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 2420 1000 0 0 {name=XS2}
C {devices/lab_pin.sym} 2340 1050 0 0 {name=l261 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2500 960 0 1 {name=l262 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 2500 980 0 1 {name=l263 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 2500 1000 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 1020 0 1 {name=l265 sig_type=std_logic lab=MID2}
C {devices/lab_pin.sym} 2340 950 0 0 {name=l266 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2340 970 0 0 {name=l267 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2340 990 0 0 {name=l268 sig_type=std_logic lab=cgnd2}
C {devices/lab_pin.sym} 2340 1010 0 0 {name=l269 sig_type=std_logic lab=ccpl2}
C {devices/lab_pin.sym} 2340 1030 0 0 {name=l270 sig_type=std_logic lab=cvdd2}
C {devices/lab_pin.sym} 2500 1040 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 1000 0 0 {name=XNF2}
C {devices/lab_pin.sym} 2780 980 0 0 {name=l272 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l273 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2780 1020 0 0 {name=l274 sig_type=std_logic lab=nf2}
C {devices/lab_pin.sym} 2940 990 0 1 {name=l275 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 1010 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3300 1000 0 0 {name=XR2}
C {devices/lab_pin.sym} 3220 980 0 0 {name=l277 sig_type=std_logic lab=nh3}
C {devices/lab_pin.sym} 3220 1000 0 0 {name=l278 sig_type=std_logic lab=nf2}
C {devices/lab_pin.sym} 3220 1020 0 0 {name=l279 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 3380 990 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 1010 0 1 {name=l281 sig_type=std_logic lab=VSS}
C {lv_delay_nor_n4_d1_l0p5_c0.sym} 3740 1000 0 0 {name=XDN2}
C {devices/lab_pin.sym} 3660 980 0 0 {name=l282 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 3660 1000 0 0 {name=l283 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 3660 1020 0 0 {name=l284 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 3820 980 0 1 {name=l285 sig_type=std_logic lab=cgnd2}
C {devices/lab_pin.sym} 3820 1000 0 1 {name=l286 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 1020 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 220 1200 0 0 {name=XNR2}
C {devices/lab_pin.sym} 140 1180 0 0 {name=l288 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l289 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 1220 0 0 {name=l290 sig_type=std_logic lab=nr2}
C {devices/lab_pin.sym} 300 1190 0 1 {name=l291 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1210 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 660 1200 0 0 {name=XNB2}
C {devices/lab_pin.sym} 580 1180 0 0 {name=l293 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1220 0 0 {name=l295 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 740 1190 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1210 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1100 1200 0 0 {name=XCPL2}
C {devices/lab_pin.sym} 1020 1180 0 0 {name=l298 sig_type=std_logic lab=nr2}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l299 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l300 sig_type=std_logic lab=ccpl2}
C {devices/lab_pin.sym} 1180 1190 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1210 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d2_l2_c1.sym} 1540 1200 0 0 {name=XSD2_1}
C {devices/lab_pin.sym} 1460 1190 0 0 {name=l303 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1460 1210 0 0 {name=l304 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1620 1190 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1210 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1980 1200 0 0 {name=XNE2}
C {devices/lab_pin.sym} 1900 1180 0 0 {name=l307 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1220 0 0 {name=l309 sig_type=std_logic lab=ne2}
C {devices/lab_pin.sym} 2060 1190 0 1 {name=l310 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1210 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2420 1200 0 0 {name=XSVO2}
C {devices/lab_pin.sym} 2340 1180 0 0 {name=l312 sig_type=std_logic lab=nr2}
C {devices/lab_pin.sym} 2340 1200 0 0 {name=l313 sig_type=std_logic lab=ne2}
C {devices/lab_pin.sym} 2340 1220 0 0 {name=l314 sig_type=std_logic lab=svo2}
C {devices/lab_pin.sym} 2500 1190 0 1 {name=l315 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 1210 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 1200 0 0 {name=XCVD2}
C {devices/lab_pin.sym} 2780 1180 0 0 {name=l317 sig_type=std_logic lab=svo2}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 1220 0 0 {name=l319 sig_type=std_logic lab=cvdd2}
C {devices/lab_pin.sym} 2940 1190 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 1210 0 1 {name=l321 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 3300 1200 0 0 {name=XHO2}
C {devices/lab_pin.sym} 3220 1190 0 0 {name=l322 sig_type=std_logic lab=svo2}
C {devices/lab_pin.sym} 3220 1210 0 0 {name=l323 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 3380 1190 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 1210 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3740 1200 0 0 {name=XNH2}
C {devices/lab_pin.sym} 3660 1180 0 0 {name=l326 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 3660 1200 0 0 {name=l327 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 1220 0 0 {name=l328 sig_type=std_logic lab=nh2}
C {devices/lab_pin.sym} 3820 1190 0 1 {name=l329 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 1210 0 1 {name=l330 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 220 1400 0 0 {name=XS1}
C {devices/lab_pin.sym} 140 1450 0 0 {name=l331 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 300 1360 0 1 {name=l332 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 300 1380 0 1 {name=l333 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 1400 0 1 {name=l334 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 1420 0 1 {name=l335 sig_type=std_logic lab=MID1}
C {devices/lab_pin.sym} 140 1350 0 0 {name=l336 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 1370 0 0 {name=l337 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 1390 0 0 {name=l338 sig_type=std_logic lab=cgnd1}
C {devices/lab_pin.sym} 140 1410 0 0 {name=l339 sig_type=std_logic lab=ccpl1}
C {devices/lab_pin.sym} 140 1430 0 0 {name=l340 sig_type=std_logic lab=cvdd1}
C {devices/lab_pin.sym} 300 1440 0 1 {name=l341 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 660 1400 0 0 {name=XNF1}
C {devices/lab_pin.sym} 580 1380 0 0 {name=l342 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l343 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1420 0 0 {name=l344 sig_type=std_logic lab=nf1}
C {devices/lab_pin.sym} 740 1390 0 1 {name=l345 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1410 0 1 {name=l346 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1100 1400 0 0 {name=XR1}
C {devices/lab_pin.sym} 1020 1380 0 0 {name=l347 sig_type=std_logic lab=nh2}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l348 sig_type=std_logic lab=nf1}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l349 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1180 1390 0 1 {name=l350 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1410 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {lv_delay_nor_n4_d1_l0p5_c0.sym} 1540 1400 0 0 {name=XDN1}
C {devices/lab_pin.sym} 1460 1380 0 0 {name=l352 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l353 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1460 1420 0 0 {name=l354 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1620 1380 0 1 {name=l355 sig_type=std_logic lab=cgnd1}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l356 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1420 0 1 {name=l357 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1980 1400 0 0 {name=XNR1}
C {devices/lab_pin.sym} 1900 1380 0 0 {name=l358 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l359 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1420 0 0 {name=l360 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 2060 1390 0 1 {name=l361 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1410 0 1 {name=l362 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2420 1400 0 0 {name=XNB1}
C {devices/lab_pin.sym} 2340 1380 0 0 {name=l363 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2340 1400 0 0 {name=l364 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 1420 0 0 {name=l365 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 2500 1390 0 1 {name=l366 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 1410 0 1 {name=l367 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 1400 0 0 {name=XCPL1}
C {devices/lab_pin.sym} 2780 1380 0 0 {name=l368 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=l369 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 2780 1420 0 0 {name=l370 sig_type=std_logic lab=ccpl1}
C {devices/lab_pin.sym} 2940 1390 0 1 {name=l371 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 1410 0 1 {name=l372 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 3300 1400 0 0 {name=XSD1_1}
C {devices/lab_pin.sym} 3220 1390 0 0 {name=l373 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 3220 1410 0 0 {name=l374 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 3380 1390 0 1 {name=l375 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 1410 0 1 {name=l376 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3740 1400 0 0 {name=XNE1}
C {devices/lab_pin.sym} 3660 1380 0 0 {name=l377 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 3660 1400 0 0 {name=l378 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 1420 0 0 {name=l379 sig_type=std_logic lab=ne1}
C {devices/lab_pin.sym} 3820 1390 0 1 {name=l380 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 1410 0 1 {name=l381 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 220 1600 0 0 {name=XSVO1}
C {devices/lab_pin.sym} 140 1580 0 0 {name=l382 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 140 1600 0 0 {name=l383 sig_type=std_logic lab=ne1}
C {devices/lab_pin.sym} 140 1620 0 0 {name=l384 sig_type=std_logic lab=svo1}
C {devices/lab_pin.sym} 300 1590 0 1 {name=l385 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1610 0 1 {name=l386 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 660 1600 0 0 {name=XCVD1}
C {devices/lab_pin.sym} 580 1580 0 0 {name=l387 sig_type=std_logic lab=svo1}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l388 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1620 0 0 {name=l389 sig_type=std_logic lab=cvdd1}
C {devices/lab_pin.sym} 740 1590 0 1 {name=l390 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1610 0 1 {name=l391 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -240 0 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -240 40 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -240 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -240 120 0 0 {name=p4 lab=VSS}
