Characterisation
----------------

The bench ``benches/lv_char.sp`` runs the nine lv cells at every corner of the primitives'
limits, each cell from a supply source of its own and with the kit diodes of its wells from its
well-junction include. One input drives every cell. It rises at 10 ns and falls at 210 ns, each
edge a 100 ps ramp from rail to rail, and every output port carries 10 fF to ground. Delays are
taken from 50% of VDD at the input to 50% of VDD at the output, and rise and fall name the edge at
the output. The cells are driven as listed below.

====================== ====================== ============ ==========================================
Cell                   Switched input         Other input  Delay measured
====================== ====================== ============ ==========================================
lv_delay               IN                                  IN to OUT
lv_nor2                A                      B on VSS     A to Y
lv_nor2, second copy   B                      A on VSS     B to Y
lv_delay_nor           IN                     B on VSS     IN to Y (OUT loaded with 10 fF as well)
====================== ====================== ============ ==========================================

The supply leakage is the VDD current of each cell at an operating point, once with the input low
and once with it high, with B on VSS in both. A transient average does not reach the settled value
within a practical run. With A high, the node between the two PMOS of a NOR discharges only
through the off upper PMOS, and the supply current of every cell with a NOR, averaged from 0.7 us
to 1 us after the edge, is still at least 1.8 times the settled one at tt and 5 times at ss_cold.

The transient runs to 420 ns with gear integration, trtol=1 and a largest step of 0.5 ns, which
keeps every delay within 1.1% of a run at 20 ps steps. The default integration is up to 4.2% off
for the sub-ns delays. ngspice puts gmin across every junction of the kit's well diodes, which is
3.2 pA for one ddnwpsub at 0.8 V, more than a whole cell draws at ss_cold. The bench lowers gmin
to 1e-18, which leaves every delay unchanged.

Every figure below comes from ngspice runs of the schematic netlists of 2026-12-24, made with
``signoff sim signoff/primitives.toml lv --schematic`` at each corner. The well-junction
includes of the lv cells did not exist then, so those runs used stand-in n-well diodes of
estimated size. At gmin 1e-18 the stand-ins change no figure by more than 1% at tt, ss_cold and
ff_hot. The extracted cells have not been simulated yet.

The delays of the delay cells from IN to OUT are given below in ns.

=========================== ======= ======= ======= ======= =======
Cell, edge                  tt      ss_cold ff_hot  sf      fs
=========================== ======= ======= ======= ======= =======
lv_delay_n4_d1_l0p5_c0 rise 0.856   1.18    0.630   0.810   0.917
lv_delay_n4_d1_l0p5_c0 fall 0.822   1.20    0.600   0.841   0.823
lv_delay_n4_d2_l2_c1 rise   8.96    10.3    7.01    8.51    9.49
lv_delay_n4_d2_l2_c1 fall   10.7    12.0    8.55    10.1    11.4
lv_delay_n6_d4_l2_c1p5 rise 36.9    41.2    29.3    34.8    39.3
lv_delay_n6_d4_l2_c1p5 fall 39.2    43.4    31.5    36.9    41.9
=========================== ======= ======= ======= ======= =======

The delays spread 1.4 (n6_d4) to 2.0 (n4_d1) times from ff_hot to ss_cold. In the two slower
cells the fall is 1.05 to 1.22 times the rise at every corner.

The delays of the NORs are given below in ns.

================= ======= ======= ======= ======= =======
Cell, input, edge tt      ss_cold ff_hot  sf      fs
================= ======= ======= ======= ======= =======
lv_nor2_d1 A rise 0.418   0.553   0.312   0.365   0.476
lv_nor2_d1 A fall 0.284   0.488   0.194   0.350   0.234
lv_nor2_d1 B rise 0.390   0.526   0.285   0.339   0.445
lv_nor2_d1 B fall 0.253   0.437   0.173   0.308   0.211
lv_nor2_d2 A rise 0.282   0.362   0.216   0.249   0.318
lv_nor2_d2 A fall 0.196   0.312   0.140   0.235   0.164
lv_nor2_d2 B rise 0.252   0.335   0.188   0.222   0.285
lv_nor2_d2 B fall 0.166   0.266   0.119   0.196   0.142
lv_nor2_d4 A rise 0.212   0.268   0.166   0.190   0.237
lv_nor2_d4 A fall 0.139   0.209   0.104   0.165   0.119
lv_nor2_d4 B rise 0.182   0.239   0.136   0.161   0.204
lv_nor2_d4 B fall 0.114   0.171   0.0857  0.131   0.0999
================= ======= ======= ======= ======= =======

The delays of the combined cells from IN to Y are given below in ns. The NOR inverts, so a rise
at Y follows a fall at IN.

=============================== ======= ======= ======= ======= =======
Cell, edge                      tt      ss_cold ff_hot  sf      fs
=============================== ======= ======= ======= ======= =======
lv_delay_nor_n4_d1_l0p5_c0 rise 1.44    2.15    1.02    1.43    1.47
lv_delay_nor_n4_d1_l0p5_c0 fall 1.52    2.25    1.07    1.51    1.55
lv_delay_nor_n4_d2_l2_c1 rise   11.1    12.7    8.87    10.5    11.8
lv_delay_nor_n4_d2_l2_c1 fall   9.45    11.1    7.39    9.03    9.96
lv_delay_nor_n6_d4_l2_c1p5 rise 39.6    43.9    31.8    37.3    42.3
lv_delay_nor_n6_d4_l2_c1p5 fall 37.4    41.8    29.8    35.4    39.8
=============================== ======= ======= ======= ======= =======

The supply leakage with the input low is given below in pA. The bench prints it in nA.

========================== ======= ======= ======= ======= =======
Cell                       tt      ss_cold ff_hot  sf      fs
========================== ======= ======= ======= ======= =======
lv_delay_n4_d1_l0p5_c0     15.2    0.510   1491    26.1    24.0
lv_delay_n4_d2_l2_c1       38.7    5.45    1768    65.7    38.2
lv_delay_n6_d4_l2_c1p5     110     20.6    3010    186     89.1
lv_nor2_d1                 16.8    1.77    822     17.0    29.7
lv_nor2_d2                 37.8    3.80    1586    37.0    63.9
lv_nor2_d4                 84.8    7.86    3447    78.3    145
lv_delay_nor_n4_d1_l0p5_c0 32.1    2.28    2313    43.2    53.7
lv_delay_nor_n4_d2_l2_c1   76.5    9.26    3354    103     102
lv_delay_nor_n6_d4_l2_c1p5 195     28.4    6457    265     234
========================== ======= ======= ======= ======= =======

The supply leakage with the input high is given below in pA.

========================== ======= ======= ======= ======= =======
Cell                       tt      ss_cold ff_hot  sf      fs
========================== ======= ======= ======= ======= =======
lv_delay_n4_d1_l0p5_c0     15.3    0.604   1366    23.9    25.8
lv_delay_n4_d2_l2_c1       41.7    5.90    1718    58.8    52.4
lv_delay_n6_d4_l2_c1p5     122     21.7    3294    172     134
lv_nor2_d1                 10.3    0.00930 802     27.0    3.80
lv_nor2_d2                 17.7    0.0155  1353    44.5    6.71
lv_nor2_d4                 32.0    0.0273  2431    78.8    12.3
lv_delay_nor_n4_d1_l0p5_c0 26.3    0.705   2171    51.5    30.4
lv_delay_nor_n4_d2_l2_c1   61.1    6.17    3080    105     61.7
lv_delay_nor_n6_d4_l2_c1p5 158     22.4    5747    254     153
========================== ======= ======= ======= ======= =======

The rows of ``signoff/primitives.toml`` for the lv cells are given below. Each holds at every
corner. The worst values are those of the schematic runs above.

==================== ======================================== ============= ======================
Row                  Figure                                   Limit         Worst, where
==================== ======================================== ============= ======================
lv_leak_low_n4_d1    lv.leak_low_nor_n4_d1_l0p5_c0_na         at most 2 nA  2.31, ff_hot (missed)
lv_leak_high_n4_d1   lv.leak_high_nor_n4_d1_l0p5_c0_na        at most 2 nA  2.17, ff_hot (missed)
lv_leak_low_n4_d2    lv.leak_low_nor_n4_d2_l2_c1_na           at most 2 nA  3.35, ff_hot (missed)
lv_leak_high_n4_d2   lv.leak_high_nor_n4_d2_l2_c1_na          at most 2 nA  3.08, ff_hot (missed)
lv_leak_low_n6_d4    lv.leak_low_nor_n6_d4_l2_c1p5_na         at most 2 nA  6.46, ff_hot (missed)
lv_leak_high_n6_d4   lv.leak_high_nor_n6_d4_l2_c1p5_na        at most 2 nA  5.75, ff_hot (missed)
==================== ======================================== ============= ======================

The standby row of the pump allows 62 nA from VDD at 0.8 V (50 nW), and the lv timing must stay
well under it at ff and 85 C (Pulse Charge Pump on SG13G2: Architecture, section 4.4). The rows
give the lv timing half of it, 31 nA. The sequencer makes at least one NOR command for each of the
15 switches of five stages, and each combined cell holds one NOR, so each combined cell may draw
2 nA. The plain delay cells of the chains come out of the same 31 nA.

Every combined cell misses its rows at ff_hot on the schematic, and 15 of the weakest would draw
35 nA. The output inverter and the NOR carry most of it. Their NMOS are at the least length, and
their PMOS at 0.20 um leak 0.89 nA/um at ff and 85 C, against 1.33 nA/um for an NMOS at 0.13 um
(single devices with 0.8 V across them, operating points of 2026-12-24). At 27 C no combined
cell draws more than 0.27 nA at any process corner.

``make check`` compares the delays of lv_delay_n4_d2_l2_c1 at tt with a second simulation
(``tests/test_lv_delay.tcl``). The deck ``tests/cases/lv_delay_flat.sp`` writes the cell's ten kit
devices out flat, with the bench's input edges and 10 fF load, and measures both edges with
``meas`` at 20 ps steps and default integration. Each edge of the bench must agree with its own
within 10%. At tt the fall is 1.19 times the rise, so a swapped edge fails both comparisons, and
the test also fails when the flat deck's two edges lie within the tolerance of each other. In the
runs above the bench gives 8.96 ns and 10.70 ns, and the flat deck 8.99 ns and 10.75 ns. The
comparison itself is checked at 9.9% and 10.1% on either side, at a factor of 2 both ways, with the
two edges exchanged, and with a missing or garbled figure.

The comparison has not run against the extracted cells yet. In ``make check`` it is listed in
``tests/misses.txt`` until the layouts and well-junction includes of the lv cells are in place,
because signoff cannot run the bench without them. The tolerance allows for the wiring of the layout,
which is small next to the 1 um by 1 um gate of the load PMOS on each slow node.

Not covered yet: input edges other than 100 ps and loads other than 10 fF, input B of the combined
cell, and VDD 1.2 V.
