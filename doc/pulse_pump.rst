=======================================
pulse_pump
=======================================

pulse_pump is a five-stage, single-pulse charge pump after "A Compact Pulse-Based Charge Pump in
0.13 μm CMOS" (Holleman, Otis and Diorio). Each stage holds a 2.6 pF MIM capacitor, which is
charged to VDD while EN is low. While EN is high the stages are switched into series one by one,
from stage 5 down to stage 1, so that one EN pulse gives one output pulse of about 3.4 times VDD
into a capacitive load. No oscillator runs. The pump is built only from the pumpcells primitives
and exists as a schematic (``xschem/pump_stage.sch``, ``xschem/pulse_pump.sch``). The stage is
laid out and signed off as a cell of its own (section 11). The pump's layout is not drawn.

1. Ports
========

The ports of pulse_pump are listed below.

====== ========= ========= ==================================================================
Port   Direction Domain    Function
====== ========= ========= ==================================================================
EN     input     VDD       Enable. A pulse long enough to set the Enable latch starts one
                           output pulse (5 ns at every corner, section 8). A pulse that
                           rises and falls while a sequence runs is ignored. EN high as the
                           supply comes up gives no pulse until it falls and rises again
                           (section 3).
VOUT   output    pumped    output, held at VSS by S_GND of stage 5 while EN is low, once VDD has
                           passed the hv threshold (section 3)
VDD    supply    0.8 V     supply of the stages and of the lv timing (rated 0.8 V to 1.2 V)
VSS    ground    0 V       ground and substrate
====== ========= ========= ==================================================================

The nets that the testbenches probe carry fixed names in the schematic: A1 to A5, O1 to O4
(O5 is VOUT), MID1 to MID5 (the S_GND mid nodes), the MN3 taps (VDD for stages 1 and 2, A1 to A3
for stages 3 to 5), and the gates G1 (MP1), G2 (MP2) inside each stage instance XS1 to XS5 and
cgnd1 to cgnd5 (MN2).

2. Stage
========

2.1 Switches
------------

Stage k holds its pump capacitor C_k between O_(k-1) and A_k and three switches, which are
listed below. Every switch pair's isolation well is tied to the pair's own mid node, never to a
chain node (design review finding 16), and every PMOS of the stage has its n-well on A_k.

======== =============================== ============================================================
Instance Cell                            Function
======== =============================== ============================================================
XC       cmim_array_w9p2_l9p2_r4_c5      C_k, 20 units of 9.2 um, 2.6 pF at tt
XMP1     hv_pmos_welltied_w60_l0p5_f6    S_VDD, VDD to A_k, closed while EN is low
XMP2     hv_pmos_welltied_w100_l0p5_f10  S_CPL, A_k to O_k, closed while EN is high
XMN      hv_switch_pair_w10_l0p6_f2      S_GND, O_k to VSS, MN2 on the lv command, MN3 on the tap
======== =============================== ============================================================

MN3's gate sits on a tap, VDD for stages 1 and 2 and A_(k-2) for stages 3 to 5, so that the
stack divides the voltage it blocks and conducts in precharge, when every A node is at VDD.
S_GND is 10 um wide because on the fall of EN it must pull O_k, and with it every node of the
stack above, back to VSS before the next stage releases (section 3). S_VDD of every stage takes
its precharge from VDD, so S_VDD of stage 5 blocks A_5 less VDD, the largest voltage of the pump
at VDD 1.2 V (section 6). A precharge ladder for stage 5 is not drawn.

2.2 Drivers
-----------

MP2's gate G2 swings between A_k and the driver's low rail LO = O_(k-2), which is VSS for
stages 1 and 2 (architecture, section 4.2). MP1's gate G1 swings between VSS and A_k. The drivers
are listed below.

======== =============================== ============================================================
Instance Cell                            Function
======== =============================== ============================================================
XPD1     hv_switch_pair_w5_l0p6_f1       pulls G1 to VSS while the lv command CVDD is high (S_VDD closed)
XPU1     hv_pmos_welltied_w4_l0p5_f1     pulls G1 to A_k once G2 is low, which opens S_VDD
XPD2     hv_switch_pair_w20_l0p6_f4      pulls G2 to LO while the lv command CCPL is high (S_CPL closed)
XHLD2    hv_switch_pair_w2_l0p6_f1       holds G2 at LO once O_(k-1) has risen (MN3 only, MN2 shorted)
XPU2     hv_pmos_welltied_w1p1_l2_f1     holds G2 at A_k while G1 is low (EN low)
XNX      hv_switch_pair_w5_l0p6_f1       pulls X to VSS while the lv command RST is high (fall of EN)
XRS      hv_pmos_welltied_w30_l0p5_f3    pulls G2 to A_k while X is low, which opens S_CPL on the fall
XPX      hv_pmos_welltied_w1p1_l2_f1     holds X at A_k, its gate on LO
======== =============================== ============================================================

XPU1 and XPU2 form a cross-coupled pair, so that G1 and G2 follow A_k as it is pumped and no
gate floats. The set path of G2 ends on LO, not on VSS, so it turns itself off once LO rises
above VDD less a threshold, and XHLD2 has taken over by then because stage k-1 switches before
stage k-2. XPU2 is long and narrow because XPD2 must pull G2 under it with one VDD of drive at
ss_cold.

XPU2 alone cannot open S_CPL on the fall of EN. XPD1 pulls G1 down against XPU1, whose gate is
still at LO, and the two are of similar strength (30.8 kOhm against 55 kOhm at ss_cold, from the
on-resistances of the primitives datasheet, section 2), so G1 does not reach VSS and XPU2 hardly
conducts. The reset
path XNX, XRS and XPX therefore opens S_CPL. XNX is stacked like S_GND and pulls X to VSS, and
the 30 um XRS then pulls G2 up to A_k with the full VDD across its gate, which turns XPU1 off and
lets XPD1 close S_VDD. XRS needs A_k at VDD to have that drive, because the charge left on C_k
after the pulse holds A_k well below VDD, where an hv PMOS does not conduct. C_3 held 0.45 V at
ss_cold and VDD 0.8 V just before the fall, in a ``signoff sim --schematic`` run of 2026-12-24 of
a scratch copy of the pulse testbench with EN falling at 2.5 us, which is not kept. S_VDD therefore closes first and returns A_k to VDD while XRS pulls. XPX keeps
X at A_k at rest and while the stage pumps, when LO is two steps below A_k, so XRS is off during
the set and never fights it.

3. Timing
=========

The lv timing is built from lv_nor2_d1, lv_delay_nor and lv_delay cells. The signal r_k is high
while stage k is active. It rises a hand-off delay after stage k+1 has opened S_VDD, so the
rising sequence runs 5 to 1. On the fall of EN it falls once stage k-1 has released and its
output has settled (p_(k-1) low), so the falling sequence runs 1 to 5. Stage 5 has no stage
above it and follows the latched Enable alone. From r_k each stage forms four delayed copies and
four commands. The delayed copies are listed below.

======== ======================================= ===============================================
Signal   Cells from r_k                          Use
======== ======================================= ===============================================
b_k      lv_delay_n4_d1_l0p5_c0                  non-overlap of S_GND and S_CPL on the rise
d_k      lv_delay_nor_n6_d4_l2_c1p5_fall (OUT)   release delay on the fall, S_CPL open to S_GND
p_k      d_k and 3 x lv_delay_n6_d4_l2_c1p5_fall settling of O_k on the fall, start of stage k+1
q_k      p_k and lv_delay_n4_d2_l2_c1            end of MP2's reset, stages 2 to 5
q_1      p_1 and lv_delay_n6_d4_l2_c1p5_rise     end of MP2's reset, rise held for the latch
e_k      b_k and the settling cells below        settling of the step on the rise
======== ======================================= ===============================================

The cells of d_k and p_k hold back only the fall, by which they return to rest, and carry their
gate loads only on the nodes that are high at rest (primitives datasheet, section 4.1). A load on
a node that is low at rest would draw current through its oxide. Their rise takes a quarter to
a third of their fall. The cell of q_1 holds back its rise instead, for the Enable latch below,
and that of ready its rise, which comes as q_5 falls.

The commands are listed below.

========= ======================== ============================= ===============================
Command   Logic                    Rising EN                     Falling EN
========= ======================== ============================= ===============================
cgnd_k    NOR(r_k, d_k)            S_GND opens first             S_GND closes after d_k
ccpl_k    NOR(not r_k, not b_k)    S_CPL closes after b_k        set released one gate after r_k
cvdd_k    not AND(r_k, e_k)        S_VDD opens after e_k         S_VDD closes first
rst_k     NOR(r_k, not q_k)        stays low                     high from r_k until q_k falls
========= ======================== ============================= ===============================

On the fall, stage k therefore closes S_VDD, releases the set of G2 and starts the reset of G2
at once. S_CPL opens as XRS pulls G2 up, S_GND closes a release delay later, and stage k+1 starts
when p_k falls. The release delay of one lv_delay_n6_d4_l2_c1p5_fall leaves XRS time to turn MP2 off
at ss_cold. The three cells of p_k leave S_GND time to pull O_k near VSS, because S_VDD of stage
k+1 closes when it starts, and with O_k still high A_(k+1) would sit above VDD and C_(k+1) would
be dumped into the supply. rst_k rises only on the fall, because r_k is high through the rise.
The whole fall takes about 0.9 us at ss_cold.

The settling delays of the rise are listed below with the delays of the lv_delay cells in the run
of ``signoff/primitives.toml`` (primitives datasheet, section 4.5).

======= ================================== ================ ================
Stage   Settling cells                     tt (ns)          ss_cold (ns)
======= ================================== ================ ================
5       2 x lv_delay_n4_d1_l0p5_c0         2.6              3.7
4       4 x lv_delay_n4_d1_l0p5_c0         5.1              7.4
3       1 x lv_delay_n4_d2_l2_c1           10.3 to 12.7     12.3 to 14.9
2       1 x lv_delay_n4_d2_l2_c1           10.3 to 12.7     12.3 to 14.9
1       1 x lv_delay_n6_d4_l2_c1p5         40.2 to 43.3     46.2 to 49.3
======= ================================== ================ ================

Stage 1 hands off to no stage, so S_VDD of stage 1 stays closed through its whole step. EN is
latched by a NOR latch. A rise is taken only once q_5 has been low for an
lv_delay_n6_d4_l2_c1p5_rise (stage 5 released, recharged and its reset ended), which holds back
only that rise. A fall is taken only
once q_1 has risen, which comes after S_VDD of stage 1 has opened and after every p_k and q_k
has risen: q_1 rises 17.0 ns (ff_hot), 22.6 ns (tt) and 29.3 ns (ss_cold) after svo_1, the
command that opens S_VDD_1 (scratch copies of the timing decks of the run of section 4 with the
two nets measured, not kept). Taken earlier, a fall would find a stage whose p_k had not yet
risen, and the stage above it would release at once, out of order.

The latch is busy while r_5 is high and q_1 is low (gate XBUSY). At every other time a low EN
holds it in reset. A release delay holds a stage only while the stage above it is active: on the
fall r_k follows p_(k-1) only while r_(k+1) is high, and r_5 follows p_4 only while r_5 itself is
high. With the latch reset and r_5 low, no state of the delay chains can therefore start a stage,
and only the latch, set by EN, starts a sequence. ``make check`` runs the pump at tt from an
operating point with EN, enl, every r_k and por low and every output of the delay chains high,
and fails if any S_CPL closes (``tests/test_wake_chains.tcl``).

While the supply ramps, a power-on reset holds r_5 low, and through it the latch and every r_k.
XPORS, a 4 um hv PMOS with its gate on VSS, pulls the node vok to VDD against the two off NMOS of
XPORL, an lv_nor2_d1 whose supply pin and n-well lie on vok, and XPOR inverts vok into por, the
second input of the NOR that forms r_5. The PMOS conducts only as VDD nears its threshold, so
por ends at a supply level rather than after a time, between 0.40 V and 0.80 V over the ramps and
corners below. The n-well of XPORL holds vok down against the drain junction of XPORS on a fast
ramp. The release of the power-on reset and the wake with EN low over three ramp times are listed
below.

======== ======== ===================== =================== ==============
Ramp     Corner   VDD as vok passes     largest             largest VOUT
                  0.4 V (V)             source-to-gate of   (mV)
                                        any S_CPL (V)
======== ======== ===================== =================== ==============
20 ns    tt       0.738                 0.273               116.8
         ss_cold  0.800 (2 ns after)    0.176               99.7
         ff_hot   0.624                 0.105               128.3
1 us     tt       0.547                 0.180               92.4
         ss_cold  0.692                 0.157               92.2
         ff_hot   0.410                 0.096               87.9
         sf       0.517                 0.133               103.5
         fs       0.576                 0.187               81.0
100 us   tt       0.401                 0.148               77.2
         ss_cold  0.557                 0.109               81.0
======== ======== ===================== =================== ==============

The figures come from ``signoff sim`` runs of 2026-12-25 on the schematic of commit b99502e, with a
deck that ramps the supply from zero with EN held at VSS and runs on for at least 1.5 us after the
ramp. The deck was written for this table and is not kept. The largest source-to-gate voltage of any
S_CPL, 0.273 V, lies 0.355 V under the threshold of S_CPL at tt (section 7). The sequencer of commit
171591a differs only in its delay cells, and the largest VOUT of its timing bench over the same
1 us ramp lies within 0.1 mV of the rows above at every corner (section 7).

With EN low from the foot of a 1 us supply ramp, no S_CPL closes at any corner or mismatch sample
(rows enlow_closings and enlow_closings_mc, section 7). In the ``signoff run
signoff/pulse_pump.toml`` of 2026-12-26 on the schematic of commit 171591a the power-up bench finds
the pump at rest by the end of the ramp at ff_hot and sf, and 0.028 us, 0.057 us and 0.394 us after
it at fs, tt and ss_cold. VOUT is held at VSS by S_GND of stage 5 only once the supply has passed
the threshold of the hv NMOS. Below it S_GND cannot conduct, and VOUT is pulled up from A_5, which
rises with the supply, through the drain junction and the leakage of S_CPL_5. VOUT therefore peaks
at 81 mV to 103 mV inside the ramp, at VDD 0.52 V to 0.76 V, and returns to VSS as S_GND turns on,
and the rows enlow_vout_mv and enlow_vout_mc_mv are missed (``signoff/pending``).

With EN already high as the supply comes up, the pump gives no output pulse. The Enable latch is
set once ready has risen, and the lv sequence runs as por falls, at VDD 0.39 V (ff_hot) to 0.71 V
(ss_cold) on the 1 us ramp, below the threshold of the hv switches and before the capacitors have
charged. It ends with every r_k high, every S_GND open and the A and O nodes at 0.51 V to 0.80 V,
so VOUT is not held at VSS while EN stays high: 3 us after the ramp it lay at 0.13 V (ss_cold) to
0.30 V (ff_hot). When EN falls the pump releases and VOUT returns to VSS, and the next rise of EN
gives a whole output pulse, whose largest VOUT in its first microsecond lay at 3.26 (ff_hot) to
3.37 (tt) times VDD. Over the 100 us ramp VOUT lay at 0.18 V at tt and 0.13 V at
ss_cold 3 us after the ramp, and the second rise at tt gave 3.37 times VDD. The figures come from
``signoff sim --schematic`` runs of 2026-12-26 on commit 5bf3e00, at the five corners over the
1 us ramp and at tt and ss_cold over the 100 us ramp, with scratch copies of the timing deck
whose EN follows the supply, falls 3 us after the ramp and rises 2 us later. The decks are not
kept. The run at ss_cold over the 100 us ramp stopped as EN fell (time step too small).

4. Schematic figures
====================

The testbench ``benches/pulse.sp`` drives EN with one pulse of 2 us and 1 ns edges and loads VOUT
with 100 fF. It includes ``netlist/pulse_pump_wells.spice``, the kit diodes of the wells of every
primitive instance on the nets that its pins are tied to (primitives datasheet, section 5.1). The
run starts from zero with the supply ramped over 1 us (uic) and EN low, and EN rises at 3 us, 1.9 us
after the ramp, where the power-up bench has the pump at rest 0.394 us after the ramp at the latest
(section 3). It takes no operating point, since ngspice stops with an error where it finds none
(design review table, section 7). The run stops 1 us into the pulse, well after the peak. The bench
prints the figures below, and en_a5_gap_mv and en_vout_mv, how far A_5 lies from VDD and VOUT from
zero when EN rises.

============ =====================================================================================
Figure       Meaning
============ =====================================================================================
peak_ratio   largest VOUT in the first 1 us of the pulse over VDD
rise_ns      EN at VDD/2 rising to VOUT at 90% of that peak
tau_k_ns     time from G2 of stage k falling through VDD/2 to 63% of the stage's step at VOUT, the
             step ending where the next stage's starts (stage 1: 500 ns later)
============ =====================================================================================

Every figure of this section comes from the ``signoff run signoff/pulse_pump.toml`` of 2026-12-26 on
the schematic of commit 171591a, on the schematic netlist ``netlist/pulse_pump.spice``. The figures
at each corner are given below. When EN rose, A_5 lay within 0.003 mV of VDD and VOUT within 0.003
mV of zero at every corner.

======== =========== ========= ======= ======= ======= ======= =======
Corner   peak_ratio  rise_ns   tau_5   tau_4   tau_3   tau_2   tau_1
                               (ns)    (ns)    (ns)    (ns)    (ns)
======== =========== ========= ======= ======= ======= ======= =======
tt       3.382       49.5      3.78    1.36    5.65    6.84    8.51
ss_cold  3.324       96.6      7.88    6.56    3.96    9.43    24.95
ff_hot   3.263       34.3      2.22    3.34    3.98    3.67    3.93
sf       3.351       48.4      3.79    1.42    5.38    6.37    7.33
fs       3.371       51.6      3.97    1.34    5.17    6.81    10.55
======== =========== ========= ======= ======= ======= ======= =======

A start from the operating point was built and then dropped (design review table, section 7).
It was compared at tt, ss_cold and the crossing of ss, -40 C and the small MIM corner with the
ramp-started benches of the same netlist, by ``analysis/start_compare.tcl`` in ``make check`` on
the figures of both (``analysis/start_ramp.csv``, ``analysis/start_rest.csv``, each naming its
runs). At tt the peak moved by -0.028% and the rise by -0.48 ns (47.85 ns to 47.38 ns), against
limits of 0.5% and 1 ns. At ss_cold and the crossing both runs started from the ramp, and the
greatest difference is -0.33% of peak at the crossing.

In the signoff run of 2026-12-24 the pulse bench also ran the 40 fixed-seed mismatch samples at tt,
where the peak ratio lay between 3.348 and 3.389 (mean 3.367, sigma 0.009) and the rise between 45.9
ns and 49.5 ns. The samples now run in the timing bench (section 7), which reads the peak over its
300 ns pulse. The rows that the schematic meets in the run of commit 171591a are listed below, those
of the switching order and of the repeat in sections 7 and 8. The same rows on the layout stay open
until the layout is drawn. On five extracted stages rise_ns misses at ss_cold (section 11.2).

====================== ============== ================================ ==================
Row                    Limit          Worst on the schematic           Where
====================== ============== ================================ ==================
peak_ratio             at least 3.0   3.263                            ff_hot
rise_ns                at most 100 ns 96.6 ns                          ss_cold
peak_ratio_mc          at least 3.0   3.352                            tt, sample 1 (section 7)
hold_ratio             at least 0.9   0.974                            ff_hot, 27 C
standby_power_nw       at most 50 nW  14.4 nW                          ff_hot, 27 C
standby_power_1v2_nw   at most 50 nW  43.3 nW                          ff_hot, 27 C, 1.2 V
stress_ratio           at most 1.0    0.943                            ss_cold, 1.2 V
well_forward_v         at most 0.3 V  0.131 V                          fs, 1.2 V
peak_ratio_1v2         at least 3.0   3.336                            ff_hot, 1.2 V
====================== ============== ================================ ==================

The stage steps at ss_cold overlap, because each settling delay ends before the previous step is
complete, so tau_k there is a measure of the step's shape rather than a time constant. ``make
mc`` runs the bench over 300 samples at tt through ``signoff sim``.

5. Hold and standby
===================

The testbench ``benches/hold.sp`` holds EN high for 1 ms into 100 fF and prints hold_ratio, the
least output after the first microsecond over the peak. ``benches/standby.sp`` keeps EN low and
prints power_nw, VDD times the supply current averaged over the last 10 us of 5 ms. Both start
from the operating point with EN low and a DC supply. Where source stepping fails (ss, sf),
ngspice's transient operating point with its own 1 us supply ramp gives the start, and it leaves
the mid nodes of the switch pairs about 0.3 V short of rest, which they reach only over
milliseconds. The standby bench takes that transient in steps of at most 1 ns: in 10 ns steps it
stopped at ss_cold and sf at VDD 1.2 V (time step too small). The hold droop at ss and sf is
therefore a little pessimistic (0.98666 against 0.98824 at ss with EN held low for 1 ms first, on
an earlier sequencer), and the standby current at ss falls for about the first millisecond, which
is why standby averages after 5 ms. The hold
bench takes a largest step of 10 us and lets the truncation error set the steps of the rise.
At tt its droop, 0.015877 of the peak, lies 0.5% from that of the same deck with a 100 ns step
(0.015797). The hold bench runs at gmin 1e-14, 10 fS across each junction against picoamperes
of leakage, and the standby bench at 1e-18.

The figures of this section come from the ``signoff run signoff/pulse_pump.toml`` of 2026-12-26 on
the schematic of commit 171591a. The figures at 27 C are given below, the supply power at each
corner's VDD of 0.8 V and at 1.2 V, the top of the supply range.

======== ============ ============ ============= =============
Corner   hold_ratio   droop (mV)   power_nw      power_nw
                                   0.8 V         1.2 V
======== ============ ============ ============= =============
tt       0.984        43.9         2.32          10.00
ss_cold  0.987        37.0         0.40          2.57
ff_hot   0.974        67.8         14.40         43.29
sf       0.984        43.3         3.51          14.27
fs       0.983        46.0         3.06          10.92
======== ============ ============ ============= =============

The rows hold_ratio (at least 0.9), standby_power_nw and standby_power_1v2_nw (each at most
50 nW) are met on the schematic at every process corner. At 85 C, the condition of the stretch
row hold_hot_ratio, the hold ratio is 0.823 at tt, 0.525 at ff_hot, 0.915 at ss_cold, 0.733 at sf
and 0.869 at fs in the same run, so the stretch row is not met. The droop at tt is compared with
an estimate from the leakage of the chain in section 5.1.

Nearly all of the standby power goes into the lv sequencer. An operating point of the pump at ff,
27 C and VDD 1.2 V with each lv instance on a supply source of its own (a scratch copy of the
standby deck of the run above, not kept) gives 43.290 nW, against 43.290 nW from the bench's
average, and splits it as below. The stages and the power-on reset take the remaining 0.37 nW.

=================================== ======= ===========
Cells                               Count   Power (nW)
=================================== ======= ===========
lv_nor2_d1                          71      13.67
lv_delay_n6_d4_l2_c1p5_fall (p_k)   15      9.36
lv_delay_nor_n6_d4_l2_c1p5_fall     5       8.26
lv_delay_n4_d2_l2_c1                6       3.70
lv_delay_n4_d1_l0p5_c0              15      3.59
lv_delay_n6_d4_l2_c1p5_rise         2       2.50
lv_delay_n6_d4_l2_c1p5 (e_1)        1       1.83
=================================== ======= ===========

A gate load whose node is low at rest is an inverted PMOS that draws current through its oxide,
0.50 nA for one 1.5 um load at ff, 27 C and VDD 1.2 V (primitives datasheet, section 4.1). The
release delays carry their loads on nodes high at rest (section 3), so each
lv_delay_n6_d4_l2_c1p5_fall draws 0.62 nW there. The settling cell of stage 1 and the cell of q_1
hold back a departure from rest, so two of their loads are inverted at rest, 1.8 nW each. The cell
of ready draws 0.71 nW.

5.1 Hold droop estimate
-----------------------

While EN is high every S_CPL is closed, so A_k and O_k form one node k, and the chain from VSS
through C_1 to C_5 to VOUT is five pump capacitors in series with the 100 fF load. Each C_k holds
20 units of 9.2 um, 2568.6 fF at tt by the kit's area and perimeter coefficients. A current out of
node k is shared by the stack below the node and the stack above it. Without parasitics it moves
VOUT at k I_k / (C + 5 C_L), so one picoampere from VOUT droops it by 1.6 mV in 1 ms and one from
node 1 by 0.33 mV.

``analysis/hold_estimate.tcl`` reads the stages from the pump and stage netlists and writes an
ngspice deck of every stage part but C_k, each with its well junctions. Every pin on a chain node
reaches its node through an ammeter of its own, and the chain nodes, VDD and the lv commands sit
on sources at the bench's voltages. The first run solves the stage's own nets (G1, G2, X and the
stack mid nodes MID, M1, M2, MX) to their steady state and reads the parasitic capacitance
matrix of the chain nodes at 1 kHz. In the bench the mid nodes of the NMOS stacks are still
charging from the chain through MN3 at the middle of the hold, 0.10 V to 0.16 V under their steady
state. A second run holds every stage net that lies more than 10 mV from its steady state at the
bench's voltage, so that the current which charges it is counted with the leakage. The node
currents are taken at the middle of the hold and held over the window from the peak to the end
of the bench (998.5 us). The capacitance matrix of the ladder, with the measured parasitics, then
gives the droop rate of VOUT for each node.

The currents out of each node at tt, 27 C are given below in pA, grouped by the path they take.
S_VDD is MP1 to VDD, which feeds node 1 because A_1 sits under VDD. The G1 and X paths are the
on pull-ups XPU1 and XPX feeding the off stacks XPD1 and XNX. The G2 path is the off XRS into G2,
which returns the current to node k-2 through XPD2 and XHLD2. "Settled" is the same sum with
every stage net at its steady state, and "C seen" is the capacitance through which a current
out of the node moves VOUT.

==== ======= ======= ======= ======= ======= ======= ======= ======== ========== ==========
Node V       S_VDD   S_GND   G1      X       G2      Total   Settled  C seen     Droop
     (V)                                                                (fF)       (mV)
==== ======= ======= ======= ======= ======= ======= ======= ======== ========== ==========
1    0.758   -7.50   2.68    2.16    2.14    0.00    -0.51   -7.36    6446       -0.08
2    1.245   1.94    2.71    2.17    2.13    0.06    9.02    2.14     3305       2.72
3    1.700   2.03    2.58    2.05    1.92    0.03    8.62    2.19     2129       4.04
4    2.130   2.12    2.31    1.81    1.81    1.02    9.08    3.30     1526       5.94
5    2.658   2.24    2.15    1.66    1.66    1.03    8.74    3.45     1094       7.98
==== ======= ======= ======= ======= ======= ======= ======= ======== ========== ==========

The parasitics of the chain nodes are large against the load (432 fF on VOUT and 847 fF on
node 1), so VOUT sees 1094 fF rather than the 614 fF of the bare ladder. The G2 path cancels on
nodes 1 to 3, which take back the current of stages 3 to 5. The estimate is compared with the
bench below.

==================== ============ ============ =======
Figure               Estimate     Bench        Ratio
==================== ============ ============ =======
droop (mV)           20.60        42.34        0.487
hold_ratio           0.9924       0.9843
droop, settled (mV)  5.84         42.34        0.138
==================== ============ ============ =======

The check fails when the estimated droop lies outside 1/1.5 to 1.5 of the bench's, and the
estimate lies outside. It accounts for about half of the droop, and the miss stands as a listed
miss of ``make check``. The droop of the bench is not linear. A copy of the bench with VOUT and
the mid nodes measured at ten times, run outside the repository on 2026-12-24, shows VOUT falling
22 mV from 16 us to 100 us, while MID of stage 5 rises from 1.40 V to 1.50 V, and 10 mV from
300 us to 800 us. That late rate, 19.6 mV/ms, agrees with the 20.6 mV/ms of the estimate, so the
miss lies in the charging of the mid nodes early in the hold, which a count at the middle of the
hold does not see. The steady-state leakage alone gives little more than an eighth of the droop.
A count that follows the charging of the mid nodes over the whole window is not built.

The bench figures come from ``signoff sim signoff/pulse_pump.toml hold --schematic --corner tt
--samples 0 --out build/sim_hold_tt`` of 2026-12-24, with the bench's rshunt (peak_v 2.6931 V at
15.98 us, least_v 2.6508 V at the end, hold_ratio 0.98428). The node voltages come from ``tclsh
analysis/hold_bias.tcl`` of 2026-12-24 on that run folder, which repeats the bench's deck with
one measure per net at 514.8 us and writes ``analysis/hold_bias.csv`` (``make hold-bias`` does
both). The estimate comes from ``make hold-estimate`` of 2026-12-24. The per-node table groups the
parts that the estimate prints (the wells of MP2 with S_VDD). The copy of the bench with ten
measures was run before the bench got its rshunt and before XPXO was added to the stage. The
hold bench was then moved to gmin 1e-14 and gives 43.9 mV at tt (table above). The estimate was
not run again against that figure.

6. Device stress
================

The stress bench (``benches/stress.tcl``, a command bench of ``signoff/pulse_pump.toml``) reads
every kit device and its terminal nets from the netlist that signoff simulates, by flattening
the hierarchy below the testbench instance ``xdut en vout vdd 0 pulse_pump`` with the node names
that ngspice gives (``xdut.xs1.g2``). It runs one Enable pulse at the corner's VDD, rising at 3
us and falling 300 ns later, with the well diodes of ``netlist/pulse_pump_wells.spice`` and gmin
1e-18. The supply ramps over 1 us, because a 10 ns ramp at VDD 1.2 V stopped ngspice at ff_hot,
and EN rises once the sequencer has woken into rest (section 3). No operating point is taken
(design review table, section 7). The fall takes about 0.7 us at ss_cold, so the run ends at
4.3 us, and it uses gear integration with reltol 1e-4, which carries it through the floating mid
nodes of the switch pairs on the fall. Every device net is saved from 2.5 us on, because the
wake of the sequencer after a start from zero is no operating condition of the pump. A device's
nets are taken from the netlist itself, so a bulk moved in the layout shows as a new d-b pair.

For each MOS the largest magnitude of every terminal pair (g-s, g-d, g-b, d-s, d-b, s-b) over
time is held against the device's rating, and for each MIM capacitor the voltage across its
plates. The ratings are listed below (SG13G2 Process Specification, sections 2.1 to 2.6 and
2.12).

============================= ========== ==============================================
Device                        Rating     Condition
============================= ========== ==============================================
sg13_hv_nmos                  3.3 V      drawn length at least 0.6 um
sg13_hv_pmos                  3.3 V      drawn length at least 0.5 um
sg13_lv_nmos, sg13_lv_pmos    1.65 V     any length
cap_cmim                      15 V       BVMIM
============================= ========== ==============================================

A thick-oxide device drawn shorter than its rated length has no rating. Its ratio is set to 100
and the bench names it, so the row fails. The bench prints the figures below and names the
device, pair and junction that set them on lines that signoff does not judge. The table of every
device is written to ``stress_devices.txt`` in the run folder.

============== ==========================================================================
Figure         Meaning
============== ==========================================================================
stress_ratio   largest terminal-pair voltage over its rating, over every device and time
peak_ratio     largest VOUT over VDD while EN is above VDD/2
well_forward_v largest V(p) - V(n) over every junction of the well diodes, where a
               ddnwpsub is the substrate over its n-well and an isolbox is both its
               p-well and the substrate over its n-well
============== ==========================================================================

A failed ngspice run, a netlist line that cannot be read or a missing vector ends the bench
with an error and no figure. The computation is tested by ``make check`` on small netlists and
waveforms, among them one NMOS at a known bias against a hand calculation (3.0 V / 3.3 V = 0.909).

Every figure of this section comes from the run named in section 4, on the schematic at
VDD 1.2 V. The worst device, pair and junction at each corner are given
below.

======== ============ ================ ====== ========= ============= ================ ==========
Corner   stress_ratio Device           Pair   Volts (V) At (ns)       Junction         Forward (V)
======== ============ ================ ====== ========= ============= ================ ==========
tt       0.901        XMP1 of stage 5  d-s    2.973     3033.0        XPD2 of stage 5  0.129
ss_cold  0.943        XMP1 of stage 5  d-s    3.111     3033.9        XPD2 of stage 5  0.126
ff_hot   0.849        XMP1 of stage 5  d-s    2.803     3030.5        XPD2 of stage 5  0.131
sf       0.899        XMP1 of stage 5  d-s    2.967     3033.0        XPD2 of stage 5  0.127
fs       0.901        XMP1 of stage 5  d-s    2.975     3033.0        XPD2 of stage 5  0.131
======== ============ ================ ====== ========= ============= ================ ==========

The worst pair at every corner is S_VDD of stage 5 across its channel, from A_5 at the peak to
the precharge source VDD, just after the last stage has switched. The most forward-biased
junction is the substrate over the isolation n-well of the set pair of stage 5, whose mid node
is pulled a little below VSS on the fall. peak_ratio of the same runs lies between 3.336
(ff_hot) and 3.593 (ss_cold). The rows stress_ratio (at most 1.0), well_forward_v (at most 0.3 V)
and peak_ratio_1v2 (at least 3.0) are therefore met on the schematic at every corner.

7. Switching order
==================

The timing bench (``benches/timing.sp``) runs the two switching sequences of one Enable pulse.
It starts from zero with the supply ramped over 1 us (uic), EN rising at 3 us, gear integration
and reltol 1e-4, at every corner and sample, and takes no operating point (design review table,
section 7). EN is high for 300 ns, and q_1 has risen about 0.12 us into the pulse at ss_cold, so
the fall is taken as EN falls. The release then takes about 0.66 us to the last closing of S_GND. gmin is 1e-15, as in the pulse
bench. The figures of the tables below come from the CI run named with them. The start from the
operating point that was dropped read the least non-overlap at tt as 7.47 ns against 6.83 ns of
that run, and 4.10 ns against 3.96 ns at ff_hot (``signoff sim`` runs of 2026-12-24), a
difference of reltol (1e-3 there) as much as of the start: from rest at reltol 3e-4 three
samples read up to 0.5 ns lower than at 1e-3.

A switch is closed while its gate-to-source voltage lies past the threshold of a reference
device of its drawn size. The bench places the three reference devices below with VDD across
them and the source on the bulk, and reads their thresholds at the last point of the same run.
The source of a PMOS is the higher of its two channel terminals, and S_GND is read at MN2, whose
gate carries the lv command and whose source is VSS. MN3 of the stack sits on its tap and is not
an event.

======== =============================== ======== ============ ========= ========= =========
Switch   Reference device                Gate     Source       tt (V)    ss_cold   ff_hot
                                                                         (V)       (V)
======== =============================== ======== ============ ========= ========= =========
S_GND    sg13_hv_nmos 10 um, 0.6 um, 2   cgnd_k   VSS          0.634     0.717     0.546
S_VDD    sg13_hv_pmos 60 um, 0.5 um, 6   G1       A_k or VDD   0.628     0.736     0.519
S_CPL    sg13_hv_pmos 100 um, 0.5 um, 10 G2       A_k or O_k   0.628     0.736     0.519
======== =============================== ======== ============ ========= ========= =========

The bench writes the gates and the A and O nodes of every stage to a raw file, and
``benches/switch_events.tcl`` finds every crossing by linear interpolation between time points.
A switch that must open first is taken at its last opening within the edge's window, and one that
must close second at its first closing, so a switch that crosses back shows as an overlap. The
figures are listed below, each the least over the stages, with the stage that sets it.

================= ============================================== ===============================
Figure            Spacing                                        Edge
================= ============================================== ===============================
nonoverlap_ns     S_GND_k opens to S_CPL_k closes                rise, stages 1 to 5
handoff_ns        S_VDD_k opens to S_CPL_(k-1) closes            rise, stages 2 to 5
release_order_ns  S_CPL_k opens to S_GND_k closes                fall, stages 1 to 5
reclose_ns        S_GND_(k-1) closes to S_VDD_k closes           fall, stages 2 to 5
================= ============================================== ===============================

The bench keeps its whole run, and ``switch_events.tcl enable_low`` also judges the wake from
the foot of the supply ramp to the first rise of EN through VDD/2. It prints enlow_vout_mv, the
largest VOUT in that window, with its time (enlow_vout_us) and the supply then (enlow_vout_vdd),
and enlow_closings, the count of S_CPL closings in the window, each listed with its stage and
time. The rows enlow_vout_mv and enlow_closings hold them at every corner, and enlow_vout_mc_mv
and enlow_closings_mc over the 40 samples. The figures at each corner are given below.

======== ============= ============= ============== ==============
Corner   enlow_vout_mv enlow_vout_us enlow_vout_vdd enlow_closings
                                     (V)
======== ============= ============= ============== ==============
tt       92.4          0.808         0.646          0
ss_cold  92.2          0.952         0.762          0
ff_hot   87.9          0.650         0.520          0
sf       103.6         0.838         0.670          0
fs       81.1          0.778         0.622          0
======== ============= ============= ============== ==============

Over the 40 samples no S_CPL closes, and enlow_vout_mv lies between 91.1 mV (sample 13) and
93.6 mV (sample 2). No stage is switched into series with EN low, but VOUT peaks inside the
ramp, before S_GND of stage 5 conducts (section 3), so enlow_closings and enlow_closings_mc are
met and enlow_vout_mv and enlow_vout_mc_mv are missed.

The bench fails with no figure when the pump is not at rest as EN rises or at the end of the run,
when a switch never changes state within its window, when a vector is missing, or when its
waveforms do not start at the foot of the ramp (VDD within 1% of zero). It also prints
peak_ratio, the largest VOUT over VDD while EN is high, which holds the row peak_ratio_mc over
the 40 mismatch samples that the bench runs for nonoverlap_ns. At VDD 1.2 V the stress bench
(section 6) places the same reference devices and prints the same figures from its own run,
which has the same Enable pulse.

Every figure of this section and of section 8 comes from the ``signoff run
signoff/pulse_pump.toml`` of 2026-12-26 on the schematic of commit 171591a, but where named
otherwise. The event times at VDD 0.8 V are given below in ns, the first three from EN rising
through VDD/2 and the last three from EN falling through VDD/2.

======== ====== ======== ======== ======== ======== ======== ========
Corner   Stage  S_GND    S_CPL    S_VDD    S_CPL    S_GND    S_VDD
                opens    closes   opens    opens    closes   closes
======== ====== ======== ======== ======== ======== ======== ========
tt       5      3.1      11.7     20.7     564.7    588.2    565.3
         4      7.4      15.9     27.0     425.5    450.2    424.6
         3      12.9     21.7     34.7     287.4    312.3    286.6
         2      24.8     31.9     44.4     149.4    174.4    148.9
         1      36.8     43.6     78.8     10.3     36.4     12.8
ss_cold  5      4.2      30.5     47.2     649.0    662.4    657.7
         4      10.4     34.4     52.9     429.5    507.3    495.3
         3      18.3     43.2     61.3     282.9    352.1    338.6
         2      33.0     50.8     69.7     141.6    196.9    183.8
         1      47.7     64.9     109.7    20.6     41.8     25.7
ff_hot   5      2.3      6.9      13.5     403.4    421.8    402.8
         4      5.4      10.0     17.7     303.9    322.8    302.6
         3      9.3      14.1     23.7     204.8    223.9    203.8
         2      18.5     22.5     31.2     105.9    125.0    105.0
         1      27.6     31.6     60.5     6.6      26.1     7.0
sf       5      3.0      12.8     22.0     533.9    554.0    537.1
         4      7.3      17.0     27.8     403.0    424.2    403.8
         3      12.8     22.8     35.1     272.7    294.4    274.1
         2      24.3     32.2     43.4     142.5    164.5    144.5
         1      35.8     43.5     73.0     11.7     34.5     16.7
fs       5      3.1      11.0     20.6     595.3    621.8    594.3
         4      7.5      15.4     27.4     447.7    475.9    446.5
         3      13.2     21.3     34.9     302.0    330.0    300.3
         2      25.7     32.2     46.4     156.1    184.1    154.4
         1      38.3     44.5     84.1     9.5      38.3     10.2
======== ====== ======== ======== ======== ======== ======== ========

The four spacings at each corner are given below in ns, with the stage that sets each in
parentheses. The rows at VDD 1.2 V come from the stress runs.

======== ======= ============= ============= ============= =============
Corner   VDD (V) nonoverlap    handoff       release_order reclose
======== ======= ============= ============= ============= =============
tt       0.8     6.81 (1)      -5.26 (4)     23.51 (5)     112.17 (3)
         1.2     1.43 (1)      -1.53 (5)     11.15 (5)     42.06 (2)
ss_cold  0.8     17.19 (1)     -12.80 (5)    13.37 (5)     141.67 (3)
         1.2     1.60 (1)      -1.59 (4)     11.57 (5)     44.27 (4)
ff_hot   0.8     3.96 (1)      -3.63 (4)     18.40 (5)     78.68 (4)
         1.2     1.22 (1)      -1.60 (5)     9.54 (5)      36.05 (3)
sf       0.8     7.71 (1)      -5.01 (5)     20.16 (5)     109.36 (4)
         1.2     1.43 (1)      -1.48 (5)     11.33 (5)     42.68 (4)
fs       0.8     6.26 (1)      -6.14 (4)     26.46 (5)     116.07 (2)
         1.2     1.43 (1)      -1.61 (5)     11.06 (5)     41.58 (2)
======== ======= ============= ============= ============= =============

Over the 40 mismatch samples at tt the least non-overlap lies between 6.55 ns (sample 12) and
7.01 ns (mean 6.82 ns, sigma 0.11 ns), and the peak ratio between 3.352 (sample 1) and 3.371
(mean 3.363, sigma 0.005). The
non-overlap, the release order and the re-close hold at every corner and at both supplies. The
hand-off is missed everywhere: S_VDD_k opens after S_CPL_(k-1) has closed. At ss_cold and
VDD 0.8 V the pull-up of MP1's gate, XPU1, has A_k at VDD on its source and VSS on its gate, 64 mV
past the 0.736 V threshold, so S_VDD_k stays closed until stage k-1 lifts A_k. At the other
corners the lv hand-off runs ahead of the hv switches. The attempts to correct it are listed in
the design review table, section 6, and the rows stand in ``signoff/pending``.

On the fall the events of a stage follow in the order S_VDD, S_CPL and S_GND, so the release
order is set by the release delay d_k and the re-close by the three cells of p_k, at least
13.4 ns and 78.7 ns at VDD 0.8 V and 9.5 ns and 36.1 ns at 1.2 V.

7.1 Event check
---------------

``make check`` runs the event code on waveforms that its tests build, with the least
stage in both orders for each figure, a switch that crosses back, a switch that never changes,
the pump out of rest, a missing vector, a missing or garbled threshold and a raw file that
cannot be read. For the wake it checks a closing 1 ns before and 1 ns after EN's rise, a switch
closed at the first point, two closings, two VOUT bumps with the larger first and last and a larger
one after the rise, a run that starts above the foot of the ramp and a run in which EN never rises.
Every run of the bench also measures the closing of S_CPL_5 a second time, with an ngspice
``meas`` on the same waveform, and the run fails if the two differ by more than 1 ps. The largest
VOUT before EN rises is measured a second time in the same way, and the run fails if the two
differ by more than 1 uV.
ngspice prints the measured time to seven digits, 1 ps at 3 us, so the two differ by the
rounding of that print. They differed by 0.48 ps at most over the runs of this section, and
the two VOUT peaks by 0.007 uV.

8. Repeat, burst and energy
===========================

The energy bench (``benches/energy.sp``) drives two Enable pulses of 50 us at 10 kHz into 100 fF,
rising at 20 ns and 100.02 us. It starts from the operating point with EN low, found by source
stepping or by ngspice's transient op with its own 1 us supply ramp, and keeps gmin 1e-14,
gear integration and reltol 1e-4, because at 1e-3 ngspice stopped in a release at some corner
for every largest step tried. Its largest step is 20 ns, because ngspice stopped in a release
at 100 ns at sf and at 50 ns at ss_cold. It prints the figures below.

============ ========================================================================
Figure       Meaning
============ ========================================================================
peak1_ratio  largest VOUT in the first microsecond of the first pulse over VDD
rest_mv      magnitude of VOUT 1 ns before the second rise (row repeat_rest_mv)
peak2_ratio  largest VOUT in the first microsecond of the second pulse over VDD (row
             repeat_peak_ratio)
energy_pj    supply energy from the first rise to the second, one pulse at 10 kHz
standby_pj   supply energy of the last 10 us before the second rise
============ ========================================================================

The figures at each corner, from the ``signoff run signoff/pulse_pump.toml`` of 2026-12-26 on
the schematic of commit 171591a, are given below.

======== =========== ========== =========== ========== ===========
Corner   peak1       rest_mv    peak2       energy_pj  standby_pj
======== =========== ========== =========== ========== ===========
tt       3.366       1.8e-05    3.366       7.38       0.0250
ss_cold  3.305       6.3e-08    3.301       5.29       0.0035
ff_hot   3.262       0.0027     3.261       22.78      1.381
sf       3.338       4.4e-05    3.337       7.42       0.0370
fs       3.364       7.8e-06    3.365       7.16       0.0323
======== =========== ========== =========== ========== ===========

Both repeat rows are met at every corner, so the pump is back at rest 50 us after a pulse and
pulses again as high. The standby energy of the last 10 us agrees with the standby bench
(section 5), whose power over 10 us gives 0.0232 pJ at tt, 0.0351 pJ at sf and 0.0306 pJ at fs,
against 0.0250, 0.0370 and 0.0323 pJ here, 50 us after a pulse rather than 5 ms after the start.
At ss_cold (-40 C) and ff_hot (85 C) the two run at other temperatures. The energy of a pulse is
largest at ff_hot, 22.8 pJ, where 138 nW of leakage over the period add 13.8 pJ.

The burst bench (``benches/burst.sp``) sweeps the Enable stimuli below, each from rest. The run
starts from the operating point with EN low (source stepping, else the transient op) with
reltol 1e-3 and steps of at most 0.5 ns, and the reference devices of the timing bench, and the
schedule below is shifted 3.98 us earlier. The counts are those of the ramp-started bench at every corner (16 at
tt, ss_cold and fs, 12 at ff_hot and sf, in ``signoff sim`` runs of commit a7c87df). ``benches/switch_events.tcl``
reads the same events and counts order faults over the whole run. A fault is an interval in
which S_GND_k and S_CPL_k are both closed, in which S_VDD_k and S_CPL_(k-1) are both closed, or
in which S_VDD_k is closed while A_k lies more than VDD/2 above VDD. A pump not at rest at the
end of the run counts as one more.

============ ============================================== ==========
Point        Enable                                         From (us)
============ ============================================== ==========
pulse 5 ns   high for 5 ns                                  4.0
gap 5 ns     high for 250 ns, low for 5 ns, high for 1 us   5.3
train        three pulses of 40 ns, 40 ns apart             7.8
============ ============================================== ==========

The first pulse of the train is a lone 40 ns pulse, and the two after it come while it runs.
Each sequence costs about 1.5 minutes of ngspice, so the sweep holds these three points only. The
bench also prints enable_pulses, the rises of EN, and sequences, the openings of S_GND_1, one for
each rise that reaches stage 1. The figures at each corner are given below.

======== ============= ============== ==========
Corner   order_faults  enable_pulses  sequences
======== ============= ============== ==========
tt       16            6              4
ss_cold  16            6              4
ff_hot   12            6              4
sf       12            6              4
fs       16            6              4
======== ============= ============== ==========

The short pulse and the train each give one whole sequence and the gap point two. A 5 ns pulse
therefore sets the Enable latch at every corner on the schematic and starts one output pulse,
whose fall waits for q_1 (section 3). No bench runs a shorter pulse, which may not set the latch
at ss_cold. The two pulses of the train that rise and fall while the first sequence runs are
ignored. At the gap point the 5 ns gap ends the first sequence, and EN, high again before the
release has ended, starts the second once stage 5 is back at rest. The faults counted are the
hand-off overlaps of every sequence and no other kind, and burst_order_faults stands missed with
handoff_ns. A run of the bench with two more points (a lone 40 ns pulse and a 40 ns gap) in the
CI run of 2026-12-24 before this one gave hand-off overlaps in each sequence and no other fault.

9. Faults on the schematic
==========================

Each fault is a patch of the schematic descriptions or of the primitives' netlists in
``tests/faults/``, applied by signoff to a copy of the project, whose netlists are written again.
The faults and their figures are listed below, from the ``signoff run signoff/pulse_pump.toml`` of
2026-12-26 on commit 171591a.

====================== ================================================ ============================== ==========
Fault                  Patch                                            Figure                         Caught
====================== ================================================ ============================== ==========
mp2_narrow             MP2 of every stage 100 um to 12.5 um             rise_ns 343.5 ns at ss_cold    yes
stack_midnode_ground   mid node of the stage 5 S_GND stack on VSS       peak_ratio 1.89 at ss_cold     yes
mp2_driver_one_vdd     MP2 driver's low rail O_(k-2) moved to O_(k-1)   peak_ratio 2.60 at ss_cold     yes
iso_on_top             every pair's isolation well on A_k               peak_ratio 3.088 at ss_cold    no
stack_midnode_short    mid node of the stage 5 S_GND stack on VOUT      stress_ratio 1.301 at ss_cold  yes
mn3_bulk_ground_stress MN3's bulk on VSS in every switch pair           stress_ratio 1.271 at ss_cold  yes
rise_chain_short       S_CPL command of every stage from r_k, not b_k   nonoverlap_ns 3.62 at ff_hot   no
====================== ================================================ ============================== ==========

11. Stage layout
================

The stage is drawn in Magic as the cell ``pump_stage`` by ``magic/pump_stage.tcl`` (``make
layout``, through ``magic/build_stage.tcl``). The procedure reads the instances of
``xschem/pump_stage.tcl``, takes each one's primitive and size from its cell name, checks its pins
against the primitive's own ports, and places the primitives in three rows of a floorplan in the
procedure. A resized stage is therefore drawn again from the same description. No kit cell is
placed, only pumpcells primitives and wires. The committed view is ``layout/pump_stage.mag``
with its guard ring ``layout/guard_ring_p_w51p72_h56p88.mag``.

========== ==================================== ==============================================
Row        Instances                            Reason
========== ==================================== ==============================================
top        XMP1 XPU2 XPU1 XMP2 XRS XPXO XPX     every PMOS, all wells on A, 1 um apart (NW.b)
middle     XPD1 XPD2 XHLD2                      the pairs that set G1 and G2, under the PMOS
bottom     XMN XNX                              S_GND and the reset pair of MP2
========== ==================================== ==============================================

Every pin is brought to Metal3 and runs up or down, toward the rows that share its net, to a
Metal4 track in the channel beside its row, so G1 and G2 lie in the one channel between the
middle and top rows. Tracks of one net in different channels meet on a Metal3 spine left of the
guard ring. Metal3 lines are 0.3 um wide and at least 0.3 um apart, and Metal4 tracks 0.3 um
wide on a 1 um pitch. Whether every wire of the stage also keeps the wide-line spacing rules and
LU.b is left to the KLayout check, which is not built yet. One p+ ring on VSS (``guard_ring``) surrounds every thick-oxide device of the stage.
Every N+ area outside a well is an MN2 of a switch pair, whose substrate tie lies within 20 um by
the pair's own reach check. C_k lies over the rows on Metal5 and TopMetal1, at the height where
the fewest Metal4 track lengths run under its bottom plate. A leaves on a TopMetal1 tab and
OPREV on a Metal5 tab to their spines.

The pins sit on the cell's edges, so that five stages abut in a row. The lv sequencer of each
stage lies in a strip beside the stage row, under it, so its commands enter at the bottom edge.

====== ========= ======== =======================================================================
Pin    Edge      Layer    Joined to
====== ========= ======== =======================================================================
OPREV  left      Metal4   O of the stage on the left, at the same height
LO     left      Metal4   OPREV of the stage on the left, at the upper edge track
O      right     Metal4   OPREV of the stage on the right
OPREV  right     Metal4   fed through to LO of the stage on the right (plain label)
A      top       Metal3   TAP of the stage two places on, by a pump-level wire
TAP    top       Metal3   A_(k-2), or VDD in stages 1 and 2
PRE    top       Metal3   VDD
MID    top       Metal3   probe only
CGND   bottom    Metal3   sequencer strip, likewise CCPL, CVDD, RST
VSS    bottom    Metal3   ground
====== ========= ======== =======================================================================

11.1 Sign-off of the stage
--------------------------

``pump_stage`` is the second cell of ``signoff/pulse_pump.toml``, with its schematic
``netlist/pump_stage.spice``, while the rows of the pump are judged on the schematic. In the run
``signoff run signoff/pulse_pump.toml --only drc,lvs,pex`` of 2026-12-25 on commit a27b321 the
kit's DRC deck found no violation, LVS matched 37 devices and 12 ports, and extraction gave
258.7 fF of wiring. The stage is 69.04 um by 63.78 um (pump_stage.area_um2 = 4403.4). The whole
``signoff run`` in CI judges the same cell.

The wiring capacitance of each net of the extraction is given below (``tclsh
analysis/node_caps.tcl`` on the netlist of that run). It counts the primitives' own wiring as
well as the stage's routing. The cmim array alone puts 19 fF from its bottom plate on the
substrate, and MP2 alone 9 fF between A and O. Along the pump, O_k also carries the OPREV wiring
of stage k+1 and the LO wiring of stage k+2, 151 fF in all.

====== ========= ========== =============================
Net    Total     To VSS     Largest coupling
       (fF)      (fF)       (fF)
====== ========= ========== =============================
A      92.9      12.3       G2 16.8
O      42.8      4.7        A 15.4
OPREV  82.0      25.9       A 16.6
LO     26.2      4.6        OPREV 7.6
G1     20.7      1.9        A 9.6
G2     38.6      2.9        A 16.8
X      28.5      3.6        A 6.6
MID    15.9      3.9        O 2.7
TAP    17.6      6.3        OPREV 2.7
CCPL   12.1      3.0        OPREV 3.2
====== ========= ========== =============================

11.2 Pump on extracted stages
-----------------------------

``make extracted-pump`` writes the pump netlist with signoff's extraction of ``pump_stage``
(``signoff extract``) in place of the schematic stage, and the well-junction include with the
wells of the stage's layout (``checks/well_junctions.tcl`` on ``pump_stage.mag``), since
extraction does not see the wells. It adds an estimate of the pump-level wires, which five
extracted stages do not hold. The chain nets between stages join by abutment inside the stage
cells, so the estimate covers the MN3 taps and the commands. Each wire is its length times the
substrate capacitance of a 0.3 um line in the kit's Magic extraction tech (area and perimeter
terms of the layer), with the lengths from the floorplan of section 11.

================ ========= ========= ========== ===================================================
Wire             Layer     Length    Estimate   Net
================ ========= ========= ========== ===================================================
MN3 tap          Metal4    144.1 um  8.77 fF    A_1, A_2, A_3 (to stages 3, 4 and 5), over two stages
command          Metal2    39.5 um   2.97 fF    each CGND, CCPL, CVDD, RST: 5 um down from the
                                                strip and half a stage along it
================ ========= ========= ========== ===================================================

The pulse bench runs through ``signoff sim`` at ss_cold, ff_hot and the crossing ss_cold_bcs (ss,
-40 C, 0.8 V, small MIM corner), which gave the least peak on the schematic. The figures below
come from ``make extracted-pump`` of 2026-12-26 on commit 171591a, whose stage layout is that of
commit a27b321, and which runs the schematic at the same corners beside it.

=========== ========== =========== =========== ========= ======= ======= ======= ======= =======
Corner      Netlist    peak_ratio  rise_ns     Peak loss tau_5   tau_4   tau_3   tau_2   tau_1
                                               (%)       (ns)    (ns)    (ns)    (ns)    (ns)
=========== ========== =========== =========== ========= ======= ======= ======= ======= =======
ss_cold     schematic  3.324       96.6                  7.88    6.56    3.96    9.43    24.95
ss_cold     extracted  3.218       103.3       3.2       6.94    6.37    3.95    9.23    30.86
ff_hot      schematic  3.263       34.3                  2.22    3.34    3.98    3.67    3.95
ff_hot      extracted  3.232       32.8        0.9       2.11    2.32    3.60    3.86    4.15
ss_cold_bcs schematic  3.110       94.5                  8.41    6.79    4.76    10.81   23.35
ss_cold_bcs extracted  3.037       99.9        2.3       7.29    6.55    4.37    9.89    28.24
=========== ========== =========== =========== ========= ======= ======= ======= ======= =======

On five extracted stages rise_ns misses its 100 ns at ss_cold by 3.3 ns and meets it at the
crossing with 0.07 ns to spare, and the peak at the crossing keeps 1.2% of margin over 3.0, under
3%. ff_hot meets both rows. The wiring of stage 1 slows its step most (tau_1 from 25.0 ns to
30.9 ns at ss_cold), since that step lifts the whole chain.

``make extracted-sensitivity`` runs the same bench with the stage's wiring capacitance on one net
group left out at a time. The groups that cost most are the chain nets, then the commands, A and
the gates, as the run of 2026-12-26 on commit 171591a gave below.

=================================== ==================== ===================== ====================
Left out                            rise_ns at ss_cold   peak at ss_cold_bcs   Gain in peak
=================================== ==================== ===================== ====================
nothing                             103.3                3.037
O, OPREV, LO                        92.9                 3.173                 0.136
CGND, CCPL, CVDD, RST, TAP, PRE     99.4                 3.137                 0.100
A                                   99.5                 3.127                 0.090
G1, G2                              99.3                 3.117                 0.080
X, MX, M1, M2, MID                  100.7                3.088                 0.050
=================================== ==================== ===================== ====================

11.3 Area
---------

``make area`` projects the pump from the stage and the sequencer cells of
``netlist/pulse_pump.spice``. Five stages in a row are 345.2 um long and 63.78 um high. The 116
sequencer cells hold 3947 um2 and, at 70% fill, need a strip 16.3 um high under the row, so the
pump is about 27,700 um2 (``make area`` of 2026-12-26 on commit 171591a) against the stretch row
area_um2 of 10,000 um2, which it misses. The
five pump capacitors alone take 9,870 um2 of Metal5 sheet, and the stage row takes 2.2 times that
area, since the devices and their channels spread beyond the capacitor.
