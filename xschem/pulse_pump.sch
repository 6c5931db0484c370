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
C {lv_delay_n6_d4_l2_c1p5.sym} 660 0 0 0 {name=XRDY}
C {devices/lab_pin.sym} 580 -10 0 0 {name=l6 sig_type=std_logic lab=nq5}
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
C {lv_nor2_d1.sym} 1980 0 0 0 {name=XBUSY}
C {devices/lab_pin.sym} 1900 -20 0 0 {name=l20 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l21 sig_type=std_logic lab=nr5}
C {devices/lab_pin.sym} 1900 20 0 0 {name=l22 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 2060 -10 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 10 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2420 0 0 0 {name=XRST}
C {devices/lab_pin.sym} 2340 -20 0 0 {name=l25 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l26 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 2340 20 0 0 {name=l27 sig_type=std_logic lab=reset_req}
C {devices/lab_pin.sym} 2500 -10 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 10 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 0 0 0 {name=XLQ}
C {devices/lab_pin.sym} 2780 -20 0 0 {name=l30 sig_type=std_logic lab=reset_req}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l31 sig_type=std_logic lab=enlb}
C {devices/lab_pin.sym} 2780 20 0 0 {name=l32 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 2940 -10 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 10 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3300 0 0 0 {name=XLQB}
C {devices/lab_pin.sym} 3220 -20 0 0 {name=l35 sig_type=std_logic lab=set_req}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l36 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 3220 20 0 0 {name=l37 sig_type=std_logic lab=enlb}
C {devices/lab_pin.sym} 3380 -10 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 10 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 3740 0 0 0 {name=XS5}
C {devices/lab_pin.sym} 3820 -50 0 1 {name=l40 sig_type=std_logic lab=A5}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l41 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 3820 -10 0 1 {name=l42 sig_type=std_logic lab=O4}
C {devices/lab_pin.sym} 3820 10 0 1 {name=l43 sig_type=std_logic lab=O3}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l44 sig_type=std_logic lab=MID5}
C {devices/lab_pin.sym} 3660 -50 0 0 {name=l45 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 3660 -30 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3660 -10 0 0 {name=l47 sig_type=std_logic lab=cgnd5}
C {devices/lab_pin.sym} 3660 10 0 0 {name=l48 sig_type=std_logic lab=ccpl5}
C {devices/lab_pin.sym} 3660 30 0 0 {name=l49 sig_type=std_logic lab=cvdd5}
C {devices/lab_pin.sym} 3660 50 0 0 {name=l50 sig_type=std_logic lab=rst5}
C {devices/lab_pin.sym} 3820 50 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 4180 0 0 0 {name=XNF5}
C {devices/lab_pin.sym} 4100 -20 0 0 {name=l52 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 4100 0 0 0 {name=l53 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 4100 20 0 0 {name=l54 sig_type=std_logic lab=nf5}
C {devices/lab_pin.sym} 4260 -10 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 10 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 4620 0 0 0 {name=XR5}
C {devices/lab_pin.sym} 4540 -20 0 0 {name=l57 sig_type=std_logic lab=nf5}
C {devices/lab_pin.sym} 4540 0 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4540 20 0 0 {name=l59 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 4700 -10 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4700 10 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 220 200 0 0 {name=XDB5}
C {devices/lab_pin.sym} 140 190 0 0 {name=l62 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 140 210 0 0 {name=l63 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 300 190 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 210 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lv_delay_nor_n6_d4_l2_c1p5.sym} 660 200 0 0 {name=XDN5}
C {devices/lab_pin.sym} 580 180 0 0 {name=l66 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 580 200 0 0 {name=l67 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 580 220 0 0 {name=l68 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 740 180 0 1 {name=l69 sig_type=std_logic lab=cgnd5}
C {devices/lab_pin.sym} 740 200 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 220 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 1100 200 0 0 {name=XDP5_1}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l72 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l73 sig_type=std_logic lab=p5_1}
C {devices/lab_pin.sym} 1180 190 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 210 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 1540 200 0 0 {name=XDP5_2}
C {devices/lab_pin.sym} 1460 190 0 0 {name=l76 sig_type=std_logic lab=p5_1}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l77 sig_type=std_logic lab=p5_2}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 1980 200 0 0 {name=XDP5_3}
C {devices/lab_pin.sym} 1900 190 0 0 {name=l80 sig_type=std_logic lab=p5_2}
C {devices/lab_pin.sym} 1900 210 0 0 {name=l81 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 2060 190 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 210 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d2_l2_c1.sym} 2420 200 0 0 {name=XDQ5}
C {devices/lab_pin.sym} 2340 190 0 0 {name=l84 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 2340 210 0 0 {name=l85 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 2500 190 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 210 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 200 0 0 {name=XNQ5}
C {devices/lab_pin.sym} 2780 180 0 0 {name=l88 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l90 sig_type=std_logic lab=nq5}
C {devices/lab_pin.sym} 2940 190 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 210 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3300 200 0 0 {name=XRC5}
C {devices/lab_pin.sym} 3220 180 0 0 {name=l93 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l94 sig_type=std_logic lab=nq5}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l95 sig_type=std_logic lab=rst5}
C {devices/lab_pin.sym} 3380 190 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 210 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3740 200 0 0 {name=XNR5}
C {devices/lab_pin.sym} 3660 180 0 0 {name=l98 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 3660 200 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 220 0 0 {name=l100 sig_type=std_logic lab=nr5}
C {devices/lab_pin.sym} 3820 190 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 210 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 4180 200 0 0 {name=XNB5}
C {devices/lab_pin.sym} 4100 180 0 0 {name=l103 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 4100 200 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4100 220 0 0 {name=l105 sig_type=std_logic lab=nb5}
C {devices/lab_pin.sym} 4260 190 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 210 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 4620 200 0 0 {name=XCPL5}
C {devices/lab_pin.sym} 4540 180 0 0 {name=l108 sig_type=std_logic lab=nr5}
C {devices/lab_pin.sym} 4540 200 0 0 {name=l109 sig_type=std_logic lab=nb5}
C {devices/lab_pin.sym} 4540 220 0 0 {name=l110 sig_type=std_logic lab=ccpl5}
C {devices/lab_pin.sym} 4700 190 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4700 210 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 220 400 0 0 {name=XSD5_1}
C {devices/lab_pin.sym} 140 390 0 0 {name=l113 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 140 410 0 0 {name=l114 sig_type=std_logic lab=s5_1}
C {devices/lab_pin.sym} 300 390 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 410 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 660 400 0 0 {name=XSD5_2}
C {devices/lab_pin.sym} 580 390 0 0 {name=l117 sig_type=std_logic lab=s5_1}
C {devices/lab_pin.sym} 580 410 0 0 {name=l118 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 740 390 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 410 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1100 400 0 0 {name=XNE5}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l121 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l123 sig_type=std_logic lab=ne5}
C {devices/lab_pin.sym} 1180 390 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 410 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1540 400 0 0 {name=XSVO5}
C {devices/lab_pin.sym} 1460 380 0 0 {name=l126 sig_type=std_logic lab=nr5}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l127 sig_type=std_logic lab=ne5}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l128 sig_type=std_logic lab=svo5}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1980 400 0 0 {name=XCVD5}
C {devices/lab_pin.sym} 1900 380 0 0 {name=l131 sig_type=std_logic lab=svo5}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l133 sig_type=std_logic lab=cvdd5}
C {devices/lab_pin.sym} 2060 390 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 410 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 2420 400 0 0 {name=XHO5}
C {devices/lab_pin.sym} 2340 390 0 0 {name=l136 sig_type=std_logic lab=svo5}
C {devices/lab_pin.sym} 2340 410 0 0 {name=l137 sig_type=std_logic lab=h5}
C {devices/lab_pin.sym} 2500 390 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 410 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 400 0 0 {name=XNH5}
C {devices/lab_pin.sym} 2780 380 0 0 {name=l140 sig_type=std_logic lab=h5}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 420 0 0 {name=l142 sig_type=std_logic lab=nh5}
C {devices/lab_pin.sym} 2940 390 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 410 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 3300 400 0 0 {name=XS4}
C {devices/lab_pin.sym} 3380 350 0 1 {name=l145 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} 3380 370 0 1 {name=l146 sig_type=std_logic lab=O4}
C {devices/lab_pin.sym} 3380 390 0 1 {name=l147 sig_type=std_logic lab=O3}
C {devices/lab_pin.sym} 3380 410 0 1 {name=l148 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 3380 430 0 1 {name=l149 sig_type=std_logic lab=MID4}
C {devices/lab_pin.sym} 3220 350 0 0 {name=l150 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 390 0 0 {name=l152 sig_type=std_logic lab=cgnd4}
C {devices/lab_pin.sym} 3220 410 0 0 {name=l153 sig_type=std_logic lab=ccpl4}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l154 sig_type=std_logic lab=cvdd4}
C {devices/lab_pin.sym} 3220 450 0 0 {name=l155 sig_type=std_logic lab=rst4}
C {devices/lab_pin.sym} 3380 450 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3740 400 0 0 {name=XNF4}
C {devices/lab_pin.sym} 3660 380 0 0 {name=l157 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 3660 400 0 0 {name=l158 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 3660 420 0 0 {name=l159 sig_type=std_logic lab=nf4}
C {devices/lab_pin.sym} 3820 390 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 410 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 4180 400 0 0 {name=XR4}
C {devices/lab_pin.sym} 4100 380 0 0 {name=l162 sig_type=std_logic lab=nh5}
C {devices/lab_pin.sym} 4100 400 0 0 {name=l163 sig_type=std_logic lab=nf4}
C {devices/lab_pin.sym} 4100 420 0 0 {name=l164 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 4260 390 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 410 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 4620 400 0 0 {name=XDB4}
C {devices/lab_pin.sym} 4540 390 0 0 {name=l167 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 4540 410 0 0 {name=l168 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 4700 390 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4700 410 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {lv_delay_nor_n6_d4_l2_c1p5.sym} 220 600 0 0 {name=XDN4}
C {devices/lab_pin.sym} 140 580 0 0 {name=l171 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 140 600 0 0 {name=l172 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 140 620 0 0 {name=l173 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 300 580 0 1 {name=l174 sig_type=std_logic lab=cgnd4}
C {devices/lab_pin.sym} 300 600 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 620 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 660 600 0 0 {name=XDP4_1}
C {devices/lab_pin.sym} 580 590 0 0 {name=l177 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 580 610 0 0 {name=l178 sig_type=std_logic lab=p4_1}
C {devices/lab_pin.sym} 740 590 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 610 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 1100 600 0 0 {name=XDP4_2}
C {devices/lab_pin.sym} 1020 590 0 0 {name=l181 sig_type=std_logic lab=p4_1}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l182 sig_type=std_logic lab=p4_2}
C {devices/lab_pin.sym} 1180 590 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 610 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 1540 600 0 0 {name=XDP4_3}
C {devices/lab_pin.sym} 1460 590 0 0 {name=l185 sig_type=std_logic lab=p4_2}
C {devices/lab_pin.sym} 1460 610 0 0 {name=l186 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1620 590 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d2_l2_c1.sym} 1980 600 0 0 {name=XDQ4}
C {devices/lab_pin.sym} 1900 590 0 0 {name=l189 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1900 610 0 0 {name=l190 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 2060 590 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 610 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2420 600 0 0 {name=XNQ4}
C {devices/lab_pin.sym} 2340 580 0 0 {name=l193 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 2340 600 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 620 0 0 {name=l195 sig_type=std_logic lab=nq4}
C {devices/lab_pin.sym} 2500 590 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 610 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 600 0 0 {name=XRC4}
C {devices/lab_pin.sym} 2780 580 0 0 {name=l198 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l199 sig_type=std_logic lab=nq4}
C {devices/lab_pin.sym} 2780 620 0 0 {name=l200 sig_type=std_logic lab=rst4}
C {devices/lab_pin.sym} 2940 590 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 610 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3300 600 0 0 {name=XNR4}
C {devices/lab_pin.sym} 3220 580 0 0 {name=l203 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 620 0 0 {name=l205 sig_type=std_logic lab=nr4}
C {devices/lab_pin.sym} 3380 590 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 610 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3740 600 0 0 {name=XNB4}
C {devices/lab_pin.sym} 3660 580 0 0 {name=l208 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 3660 600 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 620 0 0 {name=l210 sig_type=std_logic lab=nb4}
C {devices/lab_pin.sym} 3820 590 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 610 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 4180 600 0 0 {name=XCPL4}
C {devices/lab_pin.sym} 4100 580 0 0 {name=l213 sig_type=std_logic lab=nr4}
C {devices/lab_pin.sym} 4100 600 0 0 {name=l214 sig_type=std_logic lab=nb4}
C {devices/lab_pin.sym} 4100 620 0 0 {name=l215 sig_type=std_logic lab=ccpl4}
C {devices/lab_pin.sym} 4260 590 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 610 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 4620 600 0 0 {name=XSD4_1}
C {devices/lab_pin.sym} 4540 590 0 0 {name=l218 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 4540 610 0 0 {name=l219 sig_type=std_logic lab=s4_1}
C {devices/lab_pin.sym} 4700 590 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4700 610 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 220 800 0 0 {name=XSD4_2}
C {devices/lab_pin.sym} 140 790 0 0 {name=l222 sig_type=std_logic lab=s4_1}
C {devices/lab_pin.sym} 140 810 0 0 {name=l223 sig_type=std_logic lab=s4_2}
C {devices/lab_pin.sym} 300 790 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 810 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 660 800 0 0 {name=XSD4_3}
C {devices/lab_pin.sym} 580 790 0 0 {name=l226 sig_type=std_logic lab=s4_2}
C {devices/lab_pin.sym} 580 810 0 0 {name=l227 sig_type=std_logic lab=s4_3}
C {devices/lab_pin.sym} 740 790 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 810 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 1100 800 0 0 {name=XSD4_4}
C {devices/lab_pin.sym} 1020 790 0 0 {name=l230 sig_type=std_logic lab=s4_3}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l231 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 1180 790 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 810 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1540 800 0 0 {name=XNE4}
C {devices/lab_pin.sym} 1460 780 0 0 {name=l234 sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 820 0 0 {name=l236 sig_type=std_logic lab=ne4}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1980 800 0 0 {name=XSVO4}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l239 sig_type=std_logic lab=nr4}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l240 sig_type=std_logic lab=ne4}
C {devices/lab_pin.sym} 1900 820 0 0 {name=l241 sig_type=std_logic lab=svo4}
C {devices/lab_pin.sym} 2060 790 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 810 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2420 800 0 0 {name=XCVD4}
C {devices/lab_pin.sym} 2340 780 0 0 {name=l244 sig_type=std_logic lab=svo4}
C {devices/lab_pin.sym} 2340 800 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 820 0 0 {name=l246 sig_type=std_logic lab=cvdd4}
C {devices/lab_pin.sym} 2500 790 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 810 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 2860 800 0 0 {name=XHO4}
C {devices/lab_pin.sym} 2780 790 0 0 {name=l249 sig_type=std_logic lab=svo4}
C {devices/lab_pin.sym} 2780 810 0 0 {name=l250 sig_type=std_logic lab=h4}
C {devices/lab_pin.sym} 2940 790 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 810 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3300 800 0 0 {name=XNH4}
C {devices/lab_pin.sym} 3220 780 0 0 {name=l253 sig_type=std_logic lab=h4}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 820 0 0 {name=l255 sig_type=std_logic lab=nh4}
C {devices/lab_pin.sym} 3380 790 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 810 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 3740 800 0 0 {name=XS3}
C {devices/lab_pin.sym} 3820 750 0 1 {name=l258 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 3820 770 0 1 {name=l259 sig_type=std_logic lab=O3}
C {devices/lab_pin.sym} 3820 790 0 1 {name=l260 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 3820 810 0 1 {name=l261 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 3820 830 0 1 {name=l262 sig_type=std_logic lab=MID3}
C {devices/lab_pin.sym} 3660 750 0 0 {name=l263 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 3660 770 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3660 790 0 0 {name=l265 sig_type=std_logic lab=cgnd3}
C {devices/lab_pin.sym} 3660 810 0 0 {name=l266 sig_type=std_logic lab=ccpl3}
C {devices/lab_pin.sym} 3660 830 0 0 {name=l267 sig_type=std_logic lab=cvdd3}
C {devices/lab_pin.sym} 3660 850 0 0 {name=l268 sig_type=std_logic lab=rst3}
C {devices/lab_pin.sym} 3820 850 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 4180 800 0 0 {name=XNF3}
C {devices/lab_pin.sym} 4100 780 0 0 {name=l270 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 4100 800 0 0 {name=l271 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 4100 820 0 0 {name=l272 sig_type=std_logic lab=nf3}
C {devices/lab_pin.sym} 4260 790 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 810 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 4620 800 0 0 {name=XR3}
C {devices/lab_pin.sym} 4540 780 0 0 {name=l275 sig_type=std_logic lab=nh4}
C {devices/lab_pin.sym} 4540 800 0 0 {name=l276 sig_type=std_logic lab=nf3}
C {devices/lab_pin.sym} 4540 820 0 0 {name=l277 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 4700 790 0 1 {name=l278 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4700 810 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 220 1000 0 0 {name=XDB3}
C {devices/lab_pin.sym} 140 990 0 0 {name=l280 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 140 1010 0 0 {name=l281 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 300 990 0 1 {name=l282 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lv_delay_nor_n6_d4_l2_c1p5.sym} 660 1000 0 0 {name=XDN3}
C {devices/lab_pin.sym} 580 980 0 0 {name=l284 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l285 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 580 1020 0 0 {name=l286 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 740 980 0 1 {name=l287 sig_type=std_logic lab=cgnd3}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l288 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1020 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 1100 1000 0 0 {name=XDP3_1}
C {devices/lab_pin.sym} 1020 990 0 0 {name=l290 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l291 sig_type=std_logic lab=p3_1}
C {devices/lab_pin.sym} 1180 990 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1010 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 1540 1000 0 0 {name=XDP3_2}
C {devices/lab_pin.sym} 1460 990 0 0 {name=l294 sig_type=std_logic lab=p3_1}
C {devices/lab_pin.sym} 1460 1010 0 0 {name=l295 sig_type=std_logic lab=p3_2}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 1980 1000 0 0 {name=XDP3_3}
C {devices/lab_pin.sym} 1900 990 0 0 {name=l298 sig_type=std_logic lab=p3_2}
C {devices/lab_pin.sym} 1900 1010 0 0 {name=l299 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 2060 990 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1010 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d2_l2_c1.sym} 2420 1000 0 0 {name=XDQ3}
C {devices/lab_pin.sym} 2340 990 0 0 {name=l302 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 2340 1010 0 0 {name=l303 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2500 990 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 1010 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 1000 0 0 {name=XNQ3}
C {devices/lab_pin.sym} 2780 980 0 0 {name=l306 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 1020 0 0 {name=l308 sig_type=std_logic lab=nq3}
C {devices/lab_pin.sym} 2940 990 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 1010 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3300 1000 0 0 {name=XRC3}
C {devices/lab_pin.sym} 3220 980 0 0 {name=l311 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 3220 1000 0 0 {name=l312 sig_type=std_logic lab=nq3}
C {devices/lab_pin.sym} 3220 1020 0 0 {name=l313 sig_type=std_logic lab=rst3}
C {devices/lab_pin.sym} 3380 990 0 1 {name=l314 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 1010 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3740 1000 0 0 {name=XNR3}
C {devices/lab_pin.sym} 3660 980 0 0 {name=l316 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 3660 1000 0 0 {name=l317 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 1020 0 0 {name=l318 sig_type=std_logic lab=nr3}
C {devices/lab_pin.sym} 3820 990 0 1 {name=l319 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 1010 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 4180 1000 0 0 {name=XNB3}
C {devices/lab_pin.sym} 4100 980 0 0 {name=l321 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 4100 1000 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4100 1020 0 0 {name=l323 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 4260 990 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 1010 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 4620 1000 0 0 {name=XCPL3}
C {devices/lab_pin.sym} 4540 980 0 0 {name=l326 sig_type=std_logic lab=nr3}
C {devices/lab_pin.sym} 4540 1000 0 0 {name=l327 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 4540 1020 0 0 {name=l328 sig_type=std_logic lab=ccpl3}
C {devices/lab_pin.sym} 4700 990 0 1 {name=l329 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4700 1010 0 1 {name=l330 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d2_l2_c1.sym} 220 1200 0 0 {name=XSD3_1}
C {devices/lab_pin.sym} 140 1190 0 0 {name=l331 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 140 1210 0 0 {name=l332 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 300 1190 0 1 {name=l333 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1210 0 1 {name=l334 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 660 1200 0 0 {name=XNE3}
C {devices/lab_pin.sym} 580 1180 0 0 {name=l335 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1220 0 0 {name=l337 sig_type=std_logic lab=ne3}
C {devices/lab_pin.sym} 740 1190 0 1 {name=l338 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1210 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1100 1200 0 0 {name=XSVO3}
C {devices/lab_pin.sym} 1020 1180 0 0 {name=l340 sig_type=std_logic lab=nr3}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l341 sig_type=std_logic lab=ne3}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l342 sig_type=std_logic lab=svo3}
C {devices/lab_pin.sym} 1180 1190 0 1 {name=l343 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1210 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1540 1200 0 0 {name=XCVD3}
C {devices/lab_pin.sym} 1460 1180 0 0 {name=l345 sig_type=std_logic lab=svo3}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 1220 0 0 {name=l347 sig_type=std_logic lab=cvdd3}
C {devices/lab_pin.sym} 1620 1190 0 1 {name=l348 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1210 0 1 {name=l349 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 1980 1200 0 0 {name=XHO3}
C {devices/lab_pin.sym} 1900 1190 0 0 {name=l350 sig_type=std_logic lab=svo3}
C {devices/lab_pin.sym} 1900 1210 0 0 {name=l351 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 2060 1190 0 1 {name=l352 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1210 0 1 {name=l353 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2420 1200 0 0 {name=XNH3}
C {devices/lab_pin.sym} 2340 1180 0 0 {name=l354 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 2340 1200 0 0 {name=l355 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 1220 0 0 {name=l356 sig_type=std_logic lab=nh3}
C {devices/lab_pin.sym} 2500 1190 0 1 {name=l357 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 1210 0 1 {name=l358 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 2860 1200 0 0 {name=XS2}
C {devices/lab_pin.sym} 2940 1150 0 1 {name=l359 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2940 1170 0 1 {name=l360 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 2940 1190 0 1 {name=l361 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 2940 1210 0 1 {name=l362 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2940 1230 0 1 {name=l363 sig_type=std_logic lab=MID2}
C {devices/lab_pin.sym} 2780 1150 0 0 {name=l364 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 1170 0 0 {name=l365 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 1190 0 0 {name=l366 sig_type=std_logic lab=cgnd2}
C {devices/lab_pin.sym} 2780 1210 0 0 {name=l367 sig_type=std_logic lab=ccpl2}
C {devices/lab_pin.sym} 2780 1230 0 0 {name=l368 sig_type=std_logic lab=cvdd2}
C {devices/lab_pin.sym} 2780 1250 0 0 {name=l369 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} 2940 1250 0 1 {name=l370 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3300 1200 0 0 {name=XNF2}
C {devices/lab_pin.sym} 3220 1180 0 0 {name=l371 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 3220 1200 0 0 {name=l372 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 3220 1220 0 0 {name=l373 sig_type=std_logic lab=nf2}
C {devices/lab_pin.sym} 3380 1190 0 1 {name=l374 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 1210 0 1 {name=l375 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3740 1200 0 0 {name=XR2}
C {devices/lab_pin.sym} 3660 1180 0 0 {name=l376 sig_type=std_logic lab=nh3}
C {devices/lab_pin.sym} 3660 1200 0 0 {name=l377 sig_type=std_logic lab=nf2}
C {devices/lab_pin.sym} 3660 1220 0 0 {name=l378 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 3820 1190 0 1 {name=l379 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 1210 0 1 {name=l380 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 4180 1200 0 0 {name=XDB2}
C {devices/lab_pin.sym} 4100 1190 0 0 {name=l381 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 4100 1210 0 0 {name=l382 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 4260 1190 0 1 {name=l383 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 1210 0 1 {name=l384 sig_type=std_logic lab=VSS}
C {lv_delay_nor_n6_d4_l2_c1p5.sym} 4620 1200 0 0 {name=XDN2}
C {devices/lab_pin.sym} 4540 1180 0 0 {name=l385 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 4540 1200 0 0 {name=l386 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 4540 1220 0 0 {name=l387 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 4700 1180 0 1 {name=l388 sig_type=std_logic lab=cgnd2}
C {devices/lab_pin.sym} 4700 1200 0 1 {name=l389 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4700 1220 0 1 {name=l390 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 220 1400 0 0 {name=XDP2_1}
C {devices/lab_pin.sym} 140 1390 0 0 {name=l391 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 140 1410 0 0 {name=l392 sig_type=std_logic lab=p2_1}
C {devices/lab_pin.sym} 300 1390 0 1 {name=l393 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1410 0 1 {name=l394 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 660 1400 0 0 {name=XDP2_2}
C {devices/lab_pin.sym} 580 1390 0 0 {name=l395 sig_type=std_logic lab=p2_1}
C {devices/lab_pin.sym} 580 1410 0 0 {name=l396 sig_type=std_logic lab=p2_2}
C {devices/lab_pin.sym} 740 1390 0 1 {name=l397 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1410 0 1 {name=l398 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 1100 1400 0 0 {name=XDP2_3}
C {devices/lab_pin.sym} 1020 1390 0 0 {name=l399 sig_type=std_logic lab=p2_2}
C {devices/lab_pin.sym} 1020 1410 0 0 {name=l400 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1180 1390 0 1 {name=l401 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1410 0 1 {name=l402 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d2_l2_c1.sym} 1540 1400 0 0 {name=XDQ2}
C {devices/lab_pin.sym} 1460 1390 0 0 {name=l403 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1460 1410 0 0 {name=l404 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1620 1390 0 1 {name=l405 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1410 0 1 {name=l406 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1980 1400 0 0 {name=XNQ2}
C {devices/lab_pin.sym} 1900 1380 0 0 {name=l407 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l408 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1420 0 0 {name=l409 sig_type=std_logic lab=nq2}
C {devices/lab_pin.sym} 2060 1390 0 1 {name=l410 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1410 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2420 1400 0 0 {name=XRC2}
C {devices/lab_pin.sym} 2340 1380 0 0 {name=l412 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2340 1400 0 0 {name=l413 sig_type=std_logic lab=nq2}
C {devices/lab_pin.sym} 2340 1420 0 0 {name=l414 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} 2500 1390 0 1 {name=l415 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 1410 0 1 {name=l416 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 1400 0 0 {name=XNR2}
C {devices/lab_pin.sym} 2780 1380 0 0 {name=l417 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=l418 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 1420 0 0 {name=l419 sig_type=std_logic lab=nr2}
C {devices/lab_pin.sym} 2940 1390 0 1 {name=l420 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 1410 0 1 {name=l421 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3300 1400 0 0 {name=XNB2}
C {devices/lab_pin.sym} 3220 1380 0 0 {name=l422 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 3220 1400 0 0 {name=l423 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 1420 0 0 {name=l424 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 3380 1390 0 1 {name=l425 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 1410 0 1 {name=l426 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3740 1400 0 0 {name=XCPL2}
C {devices/lab_pin.sym} 3660 1380 0 0 {name=l427 sig_type=std_logic lab=nr2}
C {devices/lab_pin.sym} 3660 1400 0 0 {name=l428 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 3660 1420 0 0 {name=l429 sig_type=std_logic lab=ccpl2}
C {devices/lab_pin.sym} 3820 1390 0 1 {name=l430 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 1410 0 1 {name=l431 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d2_l2_c1.sym} 4180 1400 0 0 {name=XSD2_1}
C {devices/lab_pin.sym} 4100 1390 0 0 {name=l432 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 4100 1410 0 0 {name=l433 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 4260 1390 0 1 {name=l434 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 1410 0 1 {name=l435 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 4620 1400 0 0 {name=XNE2}
C {devices/lab_pin.sym} 4540 1380 0 0 {name=l436 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 4540 1400 0 0 {name=l437 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4540 1420 0 0 {name=l438 sig_type=std_logic lab=ne2}
C {devices/lab_pin.sym} 4700 1390 0 1 {name=l439 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4700 1410 0 1 {name=l440 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 220 1600 0 0 {name=XSVO2}
C {devices/lab_pin.sym} 140 1580 0 0 {name=l441 sig_type=std_logic lab=nr2}
C {devices/lab_pin.sym} 140 1600 0 0 {name=l442 sig_type=std_logic lab=ne2}
C {devices/lab_pin.sym} 140 1620 0 0 {name=l443 sig_type=std_logic lab=svo2}
C {devices/lab_pin.sym} 300 1590 0 1 {name=l444 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1610 0 1 {name=l445 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 660 1600 0 0 {name=XCVD2}
C {devices/lab_pin.sym} 580 1580 0 0 {name=l446 sig_type=std_logic lab=svo2}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l447 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1620 0 0 {name=l448 sig_type=std_logic lab=cvdd2}
C {devices/lab_pin.sym} 740 1590 0 1 {name=l449 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1610 0 1 {name=l450 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 1100 1600 0 0 {name=XHO2}
C {devices/lab_pin.sym} 1020 1590 0 0 {name=l451 sig_type=std_logic lab=svo2}
C {devices/lab_pin.sym} 1020 1610 0 0 {name=l452 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1180 1590 0 1 {name=l453 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1610 0 1 {name=l454 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1540 1600 0 0 {name=XNH2}
C {devices/lab_pin.sym} 1460 1580 0 0 {name=l455 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1460 1600 0 0 {name=l456 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 1620 0 0 {name=l457 sig_type=std_logic lab=nh2}
C {devices/lab_pin.sym} 1620 1590 0 1 {name=l458 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1610 0 1 {name=l459 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 1980 1600 0 0 {name=XS1}
C {devices/lab_pin.sym} 2060 1550 0 1 {name=l460 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 2060 1570 0 1 {name=l461 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 2060 1590 0 1 {name=l462 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 1610 0 1 {name=l463 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 1630 0 1 {name=l464 sig_type=std_logic lab=MID1}
C {devices/lab_pin.sym} 1900 1550 0 0 {name=l465 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 1570 0 0 {name=l466 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 1590 0 0 {name=l467 sig_type=std_logic lab=cgnd1}
C {devices/lab_pin.sym} 1900 1610 0 0 {name=l468 sig_type=std_logic lab=ccpl1}
C {devices/lab_pin.sym} 1900 1630 0 0 {name=l469 sig_type=std_logic lab=cvdd1}
C {devices/lab_pin.sym} 1900 1650 0 0 {name=l470 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 2060 1650 0 1 {name=l471 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2420 1600 0 0 {name=XNF1}
C {devices/lab_pin.sym} 2340 1580 0 0 {name=l472 sig_type=std_logic lab=enl}
C {devices/lab_pin.sym} 2340 1600 0 0 {name=l473 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 1620 0 0 {name=l474 sig_type=std_logic lab=nf1}
C {devices/lab_pin.sym} 2500 1590 0 1 {name=l475 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 1610 0 1 {name=l476 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 1600 0 0 {name=XR1}
C {devices/lab_pin.sym} 2780 1580 0 0 {name=l477 sig_type=std_logic lab=nh2}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l478 sig_type=std_logic lab=nf1}
C {devices/lab_pin.sym} 2780 1620 0 0 {name=l479 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 2940 1590 0 1 {name=l480 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 1610 0 1 {name=l481 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d1_l0p5_c0.sym} 3300 1600 0 0 {name=XDB1}
C {devices/lab_pin.sym} 3220 1590 0 0 {name=l482 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 3220 1610 0 0 {name=l483 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 3380 1590 0 1 {name=l484 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 1610 0 1 {name=l485 sig_type=std_logic lab=VSS}
C {lv_delay_nor_n6_d4_l2_c1p5.sym} 3740 1600 0 0 {name=XDN1}
C {devices/lab_pin.sym} 3660 1580 0 0 {name=l486 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 3660 1600 0 0 {name=l487 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 3660 1620 0 0 {name=l488 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3820 1580 0 1 {name=l489 sig_type=std_logic lab=cgnd1}
C {devices/lab_pin.sym} 3820 1600 0 1 {name=l490 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 1620 0 1 {name=l491 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 4180 1600 0 0 {name=XDP1_1}
C {devices/lab_pin.sym} 4100 1590 0 0 {name=l492 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 4100 1610 0 0 {name=l493 sig_type=std_logic lab=p1_1}
C {devices/lab_pin.sym} 4260 1590 0 1 {name=l494 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 1610 0 1 {name=l495 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 4620 1600 0 0 {name=XDP1_2}
C {devices/lab_pin.sym} 4540 1590 0 0 {name=l496 sig_type=std_logic lab=p1_1}
C {devices/lab_pin.sym} 4540 1610 0 0 {name=l497 sig_type=std_logic lab=p1_2}
C {devices/lab_pin.sym} 4700 1590 0 1 {name=l498 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4700 1610 0 1 {name=l499 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 220 1800 0 0 {name=XDP1_3}
C {devices/lab_pin.sym} 140 1790 0 0 {name=l500 sig_type=std_logic lab=p1_2}
C {devices/lab_pin.sym} 140 1810 0 0 {name=l501 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 300 1790 0 1 {name=l502 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1810 0 1 {name=l503 sig_type=std_logic lab=VSS}
C {lv_delay_n4_d2_l2_c1.sym} 660 1800 0 0 {name=XDQ1}
C {devices/lab_pin.sym} 580 1790 0 0 {name=l504 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 580 1810 0 0 {name=l505 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 740 1790 0 1 {name=l506 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1810 0 1 {name=l507 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1100 1800 0 0 {name=XNQ1}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l508 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l509 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1820 0 0 {name=l510 sig_type=std_logic lab=nq1}
C {devices/lab_pin.sym} 1180 1790 0 1 {name=l511 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1810 0 1 {name=l512 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1540 1800 0 0 {name=XRC1}
C {devices/lab_pin.sym} 1460 1780 0 0 {name=l513 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l514 sig_type=std_logic lab=nq1}
C {devices/lab_pin.sym} 1460 1820 0 0 {name=l515 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l516 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1810 0 1 {name=l517 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 1980 1800 0 0 {name=XNR1}
C {devices/lab_pin.sym} 1900 1780 0 0 {name=l518 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1900 1800 0 0 {name=l519 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1820 0 0 {name=l520 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 2060 1790 0 1 {name=l521 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1810 0 1 {name=l522 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2420 1800 0 0 {name=XNB1}
C {devices/lab_pin.sym} 2340 1780 0 0 {name=l523 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2340 1800 0 0 {name=l524 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 1820 0 0 {name=l525 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 2500 1790 0 1 {name=l526 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 1810 0 1 {name=l527 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 2860 1800 0 0 {name=XCPL1}
C {devices/lab_pin.sym} 2780 1780 0 0 {name=l528 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l529 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 2780 1820 0 0 {name=l530 sig_type=std_logic lab=ccpl1}
C {devices/lab_pin.sym} 2940 1790 0 1 {name=l531 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 1810 0 1 {name=l532 sig_type=std_logic lab=VSS}
C {lv_delay_n6_d4_l2_c1p5.sym} 3300 1800 0 0 {name=XSD1_1}
C {devices/lab_pin.sym} 3220 1790 0 0 {name=l533 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 3220 1810 0 0 {name=l534 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 3380 1790 0 1 {name=l535 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 1810 0 1 {name=l536 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 3740 1800 0 0 {name=XNE1}
C {devices/lab_pin.sym} 3660 1780 0 0 {name=l537 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 3660 1800 0 0 {name=l538 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 1820 0 0 {name=l539 sig_type=std_logic lab=ne1}
C {devices/lab_pin.sym} 3820 1790 0 1 {name=l540 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 1810 0 1 {name=l541 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 4180 1800 0 0 {name=XSVO1}
C {devices/lab_pin.sym} 4100 1780 0 0 {name=l542 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 4100 1800 0 0 {name=l543 sig_type=std_logic lab=ne1}
C {devices/lab_pin.sym} 4100 1820 0 0 {name=l544 sig_type=std_logic lab=svo1}
C {devices/lab_pin.sym} 4260 1790 0 1 {name=l545 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 1810 0 1 {name=l546 sig_type=std_logic lab=VSS}
C {lv_nor2_d1.sym} 4620 1800 0 0 {name=XCVD1}
C {devices/lab_pin.sym} 4540 1780 0 0 {name=l547 sig_type=std_logic lab=svo1}
C {devices/lab_pin.sym} 4540 1800 0 0 {name=l548 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4540 1820 0 0 {name=l549 sig_type=std_logic lab=cvdd1}
C {devices/lab_pin.sym} 4700 1790 0 1 {name=l550 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4700 1810 0 1 {name=l551 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -240 0 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -240 40 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -240 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -240 120 0 0 {name=p4 lab=VSS}
