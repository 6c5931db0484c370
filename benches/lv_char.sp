* lv_char: delay and supply leakage of the lv delay cells and NORs
* -----------------------------------------------------------------------------
* lv_char.sp   characterisation bench of the lv delay cell and NOR
* -----------------------------------------------------------------------------

* One input drives every cell: up at 10 ns and down at 210 ns, each edge a
* 100 ps ramp from rail to rail. Every output port carries 10 fF to ground.
* The NOR and the combined cell switch input A (IN) with B on VSS, and a
* second copy of each NOR switches B with A on VSS. Rise and fall name the
* edge at the output.
.param cload=10f

* The default integration leaves the sub-ns delays up to 4.2% off a run at
* 20 ps steps. gear with trtol=1 brings them within 1.1% at a largest step of
* 0.5 ns. ngspice puts gmin across every junction of the kit's well diodes,
* 3.2 pA for one ddnwpsub at 0.8 V, which is more than a whole cell draws at
* ss_cold, so gmin is lowered to 1e-18. The delays do not move.
.option method=gear trtol=1 gmin=1e-18
.csparam half={vdd/2}
.csparam high={vdd}
.include netlist/wells/lv_delay_n4_d1_l0p5_c0.spice
.include netlist/wells/lv_delay_n4_d2_l2_c1.spice
.include netlist/wells/lv_delay_n6_d4_l2_c1p5.spice
.include netlist/wells/lv_nor2_d1.spice
.include netlist/wells/lv_nor2_d2.spice
.include netlist/wells/lv_nor2_d4.spice
.include netlist/wells/lv_delay_nor_n4_d1_l0p5_c0.spice
.include netlist/wells/lv_delay_nor_n4_d2_l2_c1.spice
.include netlist/wells/lv_delay_nor_n6_d4_l2_c1p5.spice
.include netlist/wells/lv_delay_n6_d4_l2_c1p5_fall.spice
.include netlist/wells/lv_delay_n6_d4_l2_c1p5_rise.spice
.include netlist/wells/lv_delay_nor_n6_d4_l2_c1p5_fall.spice

vin    in 0 pulse(0 {vdd} 10n 100p 100p 199.9n 1u)

* -----------------------------------------------------------------------------
* lv_delay
* -----------------------------------------------------------------------------

vsd1   sd1 0 {vdd}
vsd2   sd2 0 {vdd}
vsd3   sd3 0 {vdd}
xd1    in od1 sd1 0 lv_delay_n4_d1_l0p5_c0
xd2    in od2 sd2 0 lv_delay_n4_d2_l2_c1
xd3    in od3 sd3 0 lv_delay_n6_d4_l2_c1p5
xwd1   sd1 0 lv_delay_n4_d1_l0p5_c0_wells
xwd2   sd2 0 lv_delay_n4_d2_l2_c1_wells
xwd3   sd3 0 lv_delay_n6_d4_l2_c1p5_wells
cod1   od1 0 {cload}
cod2   od2 0 {cload}
cod3   od3 0 {cload}

* the same cell with the loads of one edge only
vsd4   sd4 0 {vdd}
vsd5   sd5 0 {vdd}
xd4    in od4 sd4 0 lv_delay_n6_d4_l2_c1p5_fall
xd5    in od5 sd5 0 lv_delay_n6_d4_l2_c1p5_rise
xwd4   sd4 0 lv_delay_n6_d4_l2_c1p5_fall_wells
xwd5   sd5 0 lv_delay_n6_d4_l2_c1p5_rise_wells
cod4   od4 0 {cload}
cod5   od5 0 {cload}

* -----------------------------------------------------------------------------
* lv_nor2, A switched (B on VSS) and B switched (A on VSS)
* -----------------------------------------------------------------------------

vsn1   sn1 0 {vdd}
vsn2   sn2 0 {vdd}
vsn4   sn4 0 {vdd}
vsnb   snb 0 {vdd}
xn1a   in 0 yn1a sn1 0 lv_nor2_d1
xn2a   in 0 yn2a sn2 0 lv_nor2_d2
xn4a   in 0 yn4a sn4 0 lv_nor2_d4
xn1b   0 in yn1b snb 0 lv_nor2_d1
xn2b   0 in yn2b snb 0 lv_nor2_d2
xn4b   0 in yn4b snb 0 lv_nor2_d4
xwn1a  sn1 0 lv_nor2_d1_wells
xwn2a  sn2 0 lv_nor2_d2_wells
xwn4a  sn4 0 lv_nor2_d4_wells
xwn1b  snb 0 lv_nor2_d1_wells
xwn2b  snb 0 lv_nor2_d2_wells
xwn4b  snb 0 lv_nor2_d4_wells
cyn1a  yn1a 0 {cload}
cyn2a  yn2a 0 {cload}
cyn4a  yn4a 0 {cload}
cyn1b  yn1b 0 {cload}
cyn2b  yn2b 0 {cload}
cyn4b  yn4b 0 {cload}

* -----------------------------------------------------------------------------
* lv_delay_nor, IN switched with B on VSS
* -----------------------------------------------------------------------------

vsc1   sc1 0 {vdd}
vsc2   sc2 0 {vdd}
vsc3   sc3 0 {vdd}
xc1    in 0 oc1 yc1 sc1 0 lv_delay_nor_n4_d1_l0p5_c0
xc2    in 0 oc2 yc2 sc2 0 lv_delay_nor_n4_d2_l2_c1
xc3    in 0 oc3 yc3 sc3 0 lv_delay_nor_n6_d4_l2_c1p5
xwc1   sc1 0 lv_delay_nor_n4_d1_l0p5_c0_wells
xwc2   sc2 0 lv_delay_nor_n4_d2_l2_c1_wells
xwc3   sc3 0 lv_delay_nor_n6_d4_l2_c1p5_wells
coc1   oc1 0 {cload}
coc2   oc2 0 {cload}
coc3   oc3 0 {cload}
cyc1   yc1 0 {cload}
cyc2   yc2 0 {cload}
cyc3   yc3 0 {cload}

vsc4   sc4 0 {vdd}
xc4    in 0 oc4 yc4 sc4 0 lv_delay_nor_n6_d4_l2_c1p5_fall
xwc4   sc4 0 lv_delay_nor_n6_d4_l2_c1p5_fall_wells
coc4   oc4 0 {cload}
cyc4   yc4 0 {cload}

.control
set num_threads=1
save in od1 od2 od3 od4 od5 yn1a yn2a yn4a yn1b yn2b yn4b yc1 yc2 yc3 yc4
save i(vsd1) i(vsd2) i(vsd3) i(vsd4) i(vsd5) i(vsn1) i(vsn2) i(vsn4) i(vsc1) i(vsc2) i(vsc3) i(vsc4)
tran 10p 420n 0 0.5n

* meas prints each result in seconds on a line of its own, which goes to
* /dev/null so that only the figures in ns are printed.

* delay cells, IN to OUT
meas tran r_n4_d1_l0p5_c0 trig v(in) val=$&half rise=1 targ v(od1) val=$&half rise=1 > /dev/null
meas tran f_n4_d1_l0p5_c0 trig v(in) val=$&half fall=1 targ v(od1) val=$&half fall=1 > /dev/null
meas tran r_n4_d2_l2_c1 trig v(in) val=$&half rise=1 targ v(od2) val=$&half rise=1 > /dev/null
meas tran f_n4_d2_l2_c1 trig v(in) val=$&half fall=1 targ v(od2) val=$&half fall=1 > /dev/null
meas tran r_n6_d4_l2_c1p5 trig v(in) val=$&half rise=1 targ v(od3) val=$&half rise=1 > /dev/null
meas tran f_n6_d4_l2_c1p5 trig v(in) val=$&half fall=1 targ v(od3) val=$&half fall=1 > /dev/null
meas tran r_n6_d4_l2_c1p5_fall trig v(in) val=$&half rise=1 targ v(od4) val=$&half rise=1 > /dev/null
meas tran f_n6_d4_l2_c1p5_fall trig v(in) val=$&half fall=1 targ v(od4) val=$&half fall=1 > /dev/null
meas tran r_n6_d4_l2_c1p5_rise trig v(in) val=$&half rise=1 targ v(od5) val=$&half rise=1 > /dev/null
meas tran f_n6_d4_l2_c1p5_rise trig v(in) val=$&half fall=1 targ v(od5) val=$&half fall=1 > /dev/null

* NORs, A and then B to Y
meas tran r_nor2_d1_a trig v(in) val=$&half fall=1 targ v(yn1a) val=$&half rise=1 > /dev/null
meas tran f_nor2_d1_a trig v(in) val=$&half rise=1 targ v(yn1a) val=$&half fall=1 > /dev/null
meas tran r_nor2_d1_b trig v(in) val=$&half fall=1 targ v(yn1b) val=$&half rise=1 > /dev/null
meas tran f_nor2_d1_b trig v(in) val=$&half rise=1 targ v(yn1b) val=$&half fall=1 > /dev/null
meas tran r_nor2_d2_a trig v(in) val=$&half fall=1 targ v(yn2a) val=$&half rise=1 > /dev/null
meas tran f_nor2_d2_a trig v(in) val=$&half rise=1 targ v(yn2a) val=$&half fall=1 > /dev/null
meas tran r_nor2_d2_b trig v(in) val=$&half fall=1 targ v(yn2b) val=$&half rise=1 > /dev/null
meas tran f_nor2_d2_b trig v(in) val=$&half rise=1 targ v(yn2b) val=$&half fall=1 > /dev/null
meas tran r_nor2_d4_a trig v(in) val=$&half fall=1 targ v(yn4a) val=$&half rise=1 > /dev/null
meas tran f_nor2_d4_a trig v(in) val=$&half rise=1 targ v(yn4a) val=$&half fall=1 > /dev/null
meas tran r_nor2_d4_b trig v(in) val=$&half fall=1 targ v(yn4b) val=$&half rise=1 > /dev/null
meas tran f_nor2_d4_b trig v(in) val=$&half rise=1 targ v(yn4b) val=$&half fall=1 > /dev/null

* combined cells, IN to Y
meas tran r_nor_n4_d1_l0p5_c0 trig v(in) val=$&half fall=1 targ v(yc1) val=$&half rise=1 > /dev/null
meas tran f_nor_n4_d1_l0p5_c0 trig v(in) val=$&half rise=1 targ v(yc1) val=$&half fall=1 > /dev/null
meas tran r_nor_n4_d2_l2_c1 trig v(in) val=$&half fall=1 targ v(yc2) val=$&half rise=1 > /dev/null
meas tran f_nor_n4_d2_l2_c1 trig v(in) val=$&half rise=1 targ v(yc2) val=$&half fall=1 > /dev/null
meas tran r_nor_n6_d4_l2_c1p5 trig v(in) val=$&half fall=1 targ v(yc3) val=$&half rise=1 > /dev/null
meas tran f_nor_n6_d4_l2_c1p5 trig v(in) val=$&half rise=1 targ v(yc3) val=$&half fall=1 > /dev/null
meas tran r_nor_n6_d4_l2_c1p5_fall trig v(in) val=$&half fall=1 targ v(yc4) val=$&half rise=1 > /dev/null
meas tran f_nor_n6_d4_l2_c1p5_fall trig v(in) val=$&half rise=1 targ v(yc4) val=$&half fall=1 > /dev/null

* delays in ns
let delay_rise_n4_d1_l0p5_c0_ns        = r_n4_d1_l0p5_c0 * 1e9
let delay_fall_n4_d1_l0p5_c0_ns        = f_n4_d1_l0p5_c0 * 1e9
let delay_rise_n4_d2_l2_c1_ns          = r_n4_d2_l2_c1 * 1e9
let delay_fall_n4_d2_l2_c1_ns          = f_n4_d2_l2_c1 * 1e9
let delay_rise_n6_d4_l2_c1p5_ns        = r_n6_d4_l2_c1p5 * 1e9
let delay_fall_n6_d4_l2_c1p5_ns        = f_n6_d4_l2_c1p5 * 1e9
let delay_rise_nor2_d1_a_ns            = r_nor2_d1_a * 1e9
let delay_fall_nor2_d1_a_ns            = f_nor2_d1_a * 1e9
let delay_rise_nor2_d1_b_ns            = r_nor2_d1_b * 1e9
let delay_fall_nor2_d1_b_ns            = f_nor2_d1_b * 1e9
let delay_rise_nor2_d2_a_ns            = r_nor2_d2_a * 1e9
let delay_fall_nor2_d2_a_ns            = f_nor2_d2_a * 1e9
let delay_rise_nor2_d2_b_ns            = r_nor2_d2_b * 1e9
let delay_fall_nor2_d2_b_ns            = f_nor2_d2_b * 1e9
let delay_rise_nor2_d4_a_ns            = r_nor2_d4_a * 1e9
let delay_fall_nor2_d4_a_ns            = f_nor2_d4_a * 1e9
let delay_rise_nor2_d4_b_ns            = r_nor2_d4_b * 1e9
let delay_fall_nor2_d4_b_ns            = f_nor2_d4_b * 1e9
let delay_rise_nor_n4_d1_l0p5_c0_ns    = r_nor_n4_d1_l0p5_c0 * 1e9
let delay_fall_nor_n4_d1_l0p5_c0_ns    = f_nor_n4_d1_l0p5_c0 * 1e9
let delay_rise_nor_n4_d2_l2_c1_ns      = r_nor_n4_d2_l2_c1 * 1e9
let delay_fall_nor_n4_d2_l2_c1_ns      = f_nor_n4_d2_l2_c1 * 1e9
let delay_rise_nor_n6_d4_l2_c1p5_ns    = r_nor_n6_d4_l2_c1p5 * 1e9
let delay_fall_nor_n6_d4_l2_c1p5_ns    = f_nor_n6_d4_l2_c1p5 * 1e9
let delay_rise_n6_d4_l2_c1p5_fall_ns   = r_n6_d4_l2_c1p5_fall * 1e9
let delay_fall_n6_d4_l2_c1p5_fall_ns   = f_n6_d4_l2_c1p5_fall * 1e9
let delay_rise_n6_d4_l2_c1p5_rise_ns   = r_n6_d4_l2_c1p5_rise * 1e9
let delay_fall_n6_d4_l2_c1p5_rise_ns   = f_n6_d4_l2_c1p5_rise * 1e9
let delay_rise_nor_n6_d4_l2_c1p5_fall_ns = r_nor_n6_d4_l2_c1p5_fall * 1e9
let delay_fall_nor_n6_d4_l2_c1p5_fall_ns = f_nor_n6_d4_l2_c1p5_fall * 1e9
* signoff sim lists only the first 30 figures of a corner on its line, and
* tests/test_lv_delay.tcl reads the n4_d2 delays from there, so they stay
* near the top.
print delay_rise_n4_d1_l0p5_c0_ns delay_fall_n4_d1_l0p5_c0_ns
print delay_rise_n4_d2_l2_c1_ns delay_fall_n4_d2_l2_c1_ns
print delay_rise_n6_d4_l2_c1p5_ns delay_fall_n6_d4_l2_c1p5_ns
print delay_rise_nor2_d1_a_ns delay_fall_nor2_d1_a_ns
print delay_rise_nor2_d1_b_ns delay_fall_nor2_d1_b_ns
print delay_rise_nor2_d2_a_ns delay_fall_nor2_d2_a_ns
print delay_rise_nor2_d2_b_ns delay_fall_nor2_d2_b_ns
print delay_rise_nor2_d4_a_ns delay_fall_nor2_d4_a_ns
print delay_rise_nor2_d4_b_ns delay_fall_nor2_d4_b_ns
print delay_rise_nor_n4_d1_l0p5_c0_ns delay_fall_nor_n4_d1_l0p5_c0_ns
print delay_rise_nor_n4_d2_l2_c1_ns delay_fall_nor_n4_d2_l2_c1_ns
print delay_rise_nor_n6_d4_l2_c1p5_ns delay_fall_nor_n6_d4_l2_c1p5_ns
print delay_rise_n6_d4_l2_c1p5_fall_ns delay_fall_n6_d4_l2_c1p5_fall_ns
print delay_rise_n6_d4_l2_c1p5_rise_ns delay_fall_n6_d4_l2_c1p5_rise_ns
print delay_rise_nor_n6_d4_l2_c1p5_fall_ns delay_fall_nor_n6_d4_l2_c1p5_fall_ns

* With A high, the node between the two PMOS of a NOR discharges only
* through the off upper PMOS. Averaged from 0.7 us to 1 us after the edge,
* the supply current is still at least 1.8 times the settled one at tt and
* 5 times at ss_cold, so the leakage is taken from operating points.
op
let leak_low_n4_d1_l0p5_c0_na          = -i(vsd1) * 1e9
let leak_low_n4_d2_l2_c1_na            = -i(vsd2) * 1e9
let leak_low_n6_d4_l2_c1p5_na          = -i(vsd3) * 1e9
let leak_low_nor2_d1_na                = -i(vsn1) * 1e9
let leak_low_nor2_d2_na                = -i(vsn2) * 1e9
let leak_low_nor2_d4_na                = -i(vsn4) * 1e9
let leak_low_nor_n4_d1_l0p5_c0_na      = -i(vsc1) * 1e9
let leak_low_nor_n4_d2_l2_c1_na        = -i(vsc2) * 1e9
let leak_low_nor_n6_d4_l2_c1p5_na      = -i(vsc3) * 1e9
print leak_low_n4_d1_l0p5_c0_na leak_low_n4_d2_l2_c1_na leak_low_n6_d4_l2_c1p5_na
print leak_low_nor2_d1_na leak_low_nor2_d2_na leak_low_nor2_d4_na
print leak_low_nor_n4_d1_l0p5_c0_na leak_low_nor_n4_d2_l2_c1_na leak_low_nor_n6_d4_l2_c1p5_na
let leak_low_n6_d4_l2_c1p5_fall_na     = -i(vsd4) * 1e9
let leak_low_n6_d4_l2_c1p5_rise_na     = -i(vsd5) * 1e9
let leak_low_nor_n6_d4_l2_c1p5_fall_na = -i(vsc4) * 1e9
print leak_low_n6_d4_l2_c1p5_fall_na leak_low_n6_d4_l2_c1p5_rise_na leak_low_nor_n6_d4_l2_c1p5_fall_na

alter vin dc=$&high
op
let leak_high_n4_d1_l0p5_c0_na         = -i(vsd1) * 1e9
let leak_high_n4_d2_l2_c1_na           = -i(vsd2) * 1e9
let leak_high_n6_d4_l2_c1p5_na         = -i(vsd3) * 1e9
let leak_high_nor2_d1_na               = -i(vsn1) * 1e9
let leak_high_nor2_d2_na               = -i(vsn2) * 1e9
let leak_high_nor2_d4_na               = -i(vsn4) * 1e9
let leak_high_nor_n4_d1_l0p5_c0_na     = -i(vsc1) * 1e9
let leak_high_nor_n4_d2_l2_c1_na       = -i(vsc2) * 1e9
let leak_high_nor_n6_d4_l2_c1p5_na     = -i(vsc3) * 1e9
print leak_high_n4_d1_l0p5_c0_na leak_high_n4_d2_l2_c1_na leak_high_n6_d4_l2_c1p5_na
print leak_high_nor2_d1_na leak_high_nor2_d2_na leak_high_nor2_d4_na
print leak_high_nor_n4_d1_l0p5_c0_na leak_high_nor_n4_d2_l2_c1_na leak_high_nor_n6_d4_l2_c1p5_na
let leak_high_n6_d4_l2_c1p5_fall_na     = -i(vsd4) * 1e9
let leak_high_n6_d4_l2_c1p5_rise_na     = -i(vsd5) * 1e9
let leak_high_nor_n6_d4_l2_c1p5_fall_na = -i(vsc4) * 1e9
print leak_high_n6_d4_l2_c1p5_fall_na leak_high_n6_d4_l2_c1p5_rise_na leak_high_nor_n6_d4_l2_c1p5_fall_na
.endc
.end
