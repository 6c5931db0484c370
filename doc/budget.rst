=======================================
Pulse pump hand analysis
=======================================

The hand analysis estimates the stage time constants, the settling delays, the rise time and the
peak output of the five-stage pulse pump from the characterisation of the pumpcells primitives,
before the pump schematic exists. It is the Tcl script ``analysis/pump_budget.tcl``. The script
reads the on-resistance of the hv PMOS and the capacitance of the MIM array at every corner from a
``signoff run signoff/primitives.toml``, the extracted wiring of the cells from the same run, and
the parasitic capacitance of every A and O node from a node table. It prints one table per corner
and reports every estimate that misses a row of the specification.

Unless a figure names another run, every figure below comes from ``make budget`` on the run
``signoff run signoff/primitives.toml`` of 2026-12-23, with the node table
``tests/cases/pump_nodes.csv``.

1. Models
=========

1.1 Stage time constants
------------------------

When stage k switches, the VDD step at O_k passes S_CPL of stages k to 5 on its way to VOUT, and
every current of the step also passes S_VDD_k. Two figures are printed for each stage. The first
is Elmore model (1) of "A Compact Pulse-Based Charge Pump in 0.13 μm CMOS", section II, with
N = 5::

    tau_k = sum_{i=1}^{N-k+1} (i+1) R_Sw C_Par + (N-k+1) R_Sw C_Load

R_Sw is the on-resistance of MP2 (the ``mp_ron_w30`` row in ohm·um over the MP2 width), C_Load is
the 100 fF load, and C_Par is the mean capacitance of the nodes that the step charges (O_k to O_5
and A_(k+1) to A_5). The second figure adds R of S_VDD_k (MP1) times C_down, the sum of the same
nodes and the load.

A_k starts the step at VDD, which is also its final value, so its own capacitance carries no
charge of the step and is counted in neither figure. For the same reason MP1 adds its
capacitance only to its own stage's step, and its channel is left out of the node table.

1.2 Peak output
---------------

The peak is the charge-sharing estimate of the active phase, in which A_k and O_k of every stage
form one node. The settled VDD step of stage k at O_k reaches VOUT through the series capacitors
C_(k+1) to C_5, with the parasitic capacitance of each joined node and the load as shunts. The
stage outputs O_1 to O_5 are the sums of these steps over stages 1 to k. The ladder is linear, so
VOUT/VDD is the same at VDD 0.8 V and 1.2 V. With C_k = 2 pF and 45 fF on every node it gives 1.2,
2.2, 3.1, 3.9 and 4.8 V at VDD 1.2 V, the values of the architecture, section 4.2.

1.3 Settling delay and rise
---------------------------

The settling delay of stage k is two second-figure time constants at ss_cold, and the schedule
keeps the same delays at every corner. Each of stages 5 to 2 takes a slot of 1 ns of non-overlap,
its settling delay and 1 ns of hand-off. Stage 1 takes its non-overlap and 2.3 time constants
(90% of its own step). The estimated rise is the sum of these slots, from Enable to VOUT. It
reads high against the rise_ns row, which ends at 90% of the peak, because VOUT reaches 90% of
its peak before stage 1's own step is 90% complete.

2. Sizes and node capacitance
=============================

The analysis assumes the sizes below, which are those of the transistor-level probe of the
architecture, section 4.3.

================== ========================================== ===========================
Part               Cell                                       Size
================== ========================================== ===========================
MP1 (S_VDD)        two hv_pmos_welltied_w30_l0p5_f3           60 um, L = 0.5 um
MP2 (S_CPL)        two hv_pmos_welltied_w30_l0p5_f3           60 um, L = 0.5 um
C_k                cmim_array_w9p2_l9p2_r4_c4                 2068.9 fF at tt
S_GND              hv_switch_pair_w5_l0p6_f1, ISO on MID      5 um, L = 0.6 um
Load               ideal capacitor                            100 fF
================== ========================================== ===========================

The bottom plate of C_k lies on O_(k-1) and its top plate on A_k. The PMOS of the stage drivers
share the A_k well in the architecture, section 4.3, but are not drawn yet and are not counted.

Each node of the table holds the terms below, in fF at tt. A nodes are taken at 1.6 V (2·VDD),
the middle of what A_2 to A_5 hold during the steps. The junction and well terms come from the
AC deck ``tests/cases/pump_node_caps.sp``, which ``make check`` runs again and holds the table
to within 1%.

========== ======= ======= =================================================================
Term       A_k     O_k     Origin
========== ======= ======= =================================================================
plate      5.46    15.69   extracted cmim array of the run, TOP and BOT to substrate (none on O_5)
junction   21.70   25.89   A: MP1 off, its VDD side in the A_k well. O: MP2 off, its O_k side in
                           the A_k well with the gate overlap (22.95), and TOP of the open S_GND
channel    57.0    57.0    MP2 on, 1.9 fF per um of width, half on each side
well       67.72   0       four n-wells of the 30 um cell (netlist/wells), 16.93 each
wiring     16.79   10.79   half of each cell's CELL.wiring_fF of the run per node it touches
total      168.7   109.4   O_5 holds 93.7
========== ======= ======= =================================================================

The kit's model gives 129.5 fF for the whole gate of the 60 um MP2 (2.16 fF per um), which
includes the overlaps that the junction terms already hold. The O-side junction of MP2 lies
between O_k and A_k, so once S_CPL_k has closed it carries no charge, and the ladder of section 1.2
counts about 23 fF per joined node too many. The peak estimate is pessimistic by that much.

3. Results
==========

3.1 Stage time constants
------------------------

At tt the stages give the figures below (R_Sw = R_VDD = 1286.6 ohm, C_k = 2068.9 fF). The slot of
stage 1 is its non-overlap and 2.3 time constants at tt.

====== ======== ======== ========== =========== ========== ======== ==============
Stage  C_par    C_down   tau (1)    tau S_VDD   Settle     Slot     Step at VOUT
       (fF)     (fF)     (ns)       (ns)        (ns)       (ns)     (VDD)
====== ======== ======== ========== =========== ========== ======== ==============
5      93.7     193.7    0.370      0.619       3.56       5.56     1.000
4      123.9    471.7    1.054      1.661       9.55       11.55    0.851
3      130.0    749.8    1.891      2.855       16.42      18.42    0.663
2      132.5    1027.8   2.902      4.224       24.29      26.29    0.489
1      134.0    1305.9   4.091      5.771       none       14.27    0.350
====== ======== ======== ========== =========== ========== ======== ==============

At ss_cold the stages give the figures below (R_Sw = R_VDD = 3698.3 ohm, C_k = 2271.5 fF). These
set the settling delays of every corner.

====== ========== =========== ========== ======== ==============
Stage  tau (1)    tau S_VDD   Settle     Slot     Step at VOUT
       (ns)       (ns)        (ns)       (ns)     (VDD)
====== ========== =========== ========== ======== ==============
5      1.063      1.779       3.56       5.56     1.000
4      3.031      4.776       9.55       11.55    0.862
3      5.435      8.208       16.42      18.42    0.684
2      8.342      12.143      24.29      26.29    0.515
1      11.760     16.589      none       39.15    0.376
====== ========== =========== ========== ======== ==============

3.2 Peak output
---------------

The stage outputs and the peak ratio with every step settled are listed below.

========= ======= ======= ======= ======= ======= ======= ==========
Corner    VDD     O_1     O_2     O_3     O_4     O_5     VOUT/VDD
========= ======= ======= ======= ======= ======= ======= ==========
tt        0.8 V   0.80 V  1.37 V  1.81 V  2.21 V  2.68 V  3.354
tt        1.2 V   1.20 V  2.06 V  2.72 V  3.32 V  4.02 V  3.354
ss_cold   0.8 V   0.80 V  1.38 V  1.84 V  2.26 V  2.75 V  3.438
ss_cold   1.2 V   1.20 V  2.08 V  2.76 V  3.39 V  4.13 V  3.438
ff_hot    0.8 V   0.80 V  1.36 V  1.78 V  2.16 V  2.61 V  3.259
ff_hot    1.2 V   1.20 V  2.04 V  2.67 V  3.24 V  3.91 V  3.259
========= ======= ======= ======= ======= ======= ======= ==========

sf and fs share the capacitor corner of tt and give the same peak. The least estimate is 3.259 at
ff_hot, where the bcs corner leaves the least MIM capacitance, so the peak_ratio row of at least
3.0 is met at every corner. The estimate assumes that every step settles, which section 4 shows does not hold
for stages 5 and 4 at ss_cold.

3.3 Rise
--------

The estimated rise at each corner is given below.

========= ========== ============================================
Corner    Rise (ns)  Against rise_ns (at most 100 ns)
========= ========== ============================================
tt        76.1       met
ss_cold   101.0      missed by 1.0 ns
ff_hot    70.9       met
sf        73.7       met
fs        79.4       met
========= ========== ============================================

The estimate misses the rise_ns row at ss_cold by 1.0 ns. The settling delays of stages 4 to 2
(50.3 ns) and the slot of stage 1 (39.2 ns) make up 89.5 ns of it. As section 1.3 says, the
estimate runs to 90% of stage 1's own step and so reads high against the row.

4. Comparison with step simulations
===================================

``make check`` runs ``tests/cases/pump_step.sp``, a step bench of the chain at tt built from the
primitives' netlists (two 30 um cells for each switch, the cmim array for C_k, the well includes
on every A_k). S_VDD is held closed for 60 ns during each stage's own step, the delay chains are
left out, S_GND is an ideal switch, and every gate source follows its switch's source so that
\|VGS\| = VDD, as in the ron row. The analysis is run on the tt figures of the run of 2026-12-23
and on ``tests/cases/pump_nodes_bench.csv``, whose terms (91.5 fF on A, 72.7 fF on O) are those of
the bench's parts in the AC deck. Each figure is held to within 1/1.3 to 1.3 of the simulated 63%
time. A factor of 2 in R moves a figure by 2, and doubling the node capacitance moves it by at
least 1.52, so either leaves the band.

The figures of ``make check`` of 2026-12-24 at tt are given below.

====== ========== ========== ========= =========== ============ ============= ============
Stage  63% sim    tau (1)    sim/(1)   tau S_VDD   sim/second   Step sim      Step est.
       (ns)       (ns)                 (ns)                     (VDD)         (VDD)
====== ========== ========== ========= =========== ============ ============= ============
5      0.992      0.316      3.14      0.538       1.84         1.000         1.000
4      1.515      0.765      1.98      1.199       1.26         0.917         0.887
3      1.939      1.315      1.47      1.960       0.99         0.822         0.744
2      2.298      1.970      1.17      2.826       0.81         0.724         0.599
1      2.611      2.730      0.96      3.797       0.69         0.631         0.470
====== ========== ========== ========= =========== ============ ============= ============

The second figure holds the band at stages 4 to 2 and model (1) at stages 2 and 1. The other five
comparisons miss and are listed in tests/misses.txt. Design review finding 8 expected model (1)
to read low by 1.35 times at stage 1 to 2.3 times at stage 5. The bench gives 0.96 at stage 1 and
3.14 at stage 5. Two effects set this pattern.

* With one VDD of gate drive the switch runs saturated while its VDS is large. A single 30 um
  device at \|VGS\| = 0.8 V passes 38.6 uA at VDS = 0.8 V, where its ron would give 311 uA. Stage
  5's step falls across MP2_5 alone and is slowed most. A longer chain shares its step between
  its switches, which then run nearer to their ron.
* C_k holds A_k while the step passes and S_VDD_k only refills it afterwards, so the S_VDD term
  of the second figure is mostly unseen at 63%. ``tests/cases/pump_step_linear.sp``, the same
  chain with resistors and plain capacitors, shows this alone. There model (1) agrees within 0.75
  to 0.92 and the second figure reads high by 1.6 to 2.3 times. Stage 5 misses at 0.75, because
  model (1) counts its one node twice.

The estimated share of each step at VOUT reads low against the bench (0.470 against 0.631 at stage
1), and the bench's peak of 4.194 lies above the estimate of 3.700 on the bench's table. The bench
table counts MP2's A-to-O capacitance on both nodes, which joins them in the active phase.

The same bench at ss_cold (mos_ss, cap_wcs, dio_ss, -40 C, with the tt node table) gives the 63%
times below, also from ``make check`` of 2026-12-24.

====== ========== ========== ========= =========== ============
Stage  63% sim    tau (1)    sim/(1)   tau S_VDD   sim/second
       (ns)       (ns)                 (ns)
====== ========== ========== ========= =========== ============
5      3.854      0.908      4.25      1.546       2.49
4      5.858      2.200      2.66      3.447       1.70
3      7.445      3.780      1.97      5.634       1.32
2      8.736      5.662      1.54      8.123       1.08
1      9.803      7.846      1.25      10.915      0.90
====== ========== ========== ========= =========== ============

Saturation grows at ss_cold, where the hv PMOS has 0.06 V of overdrive at one VDD. The settling
delays of section 3.1 are therefore too short for stages 5 and 4. Stage 5 gets 3.56 ns for a step
whose 63% time is 3.85 ns on the lighter bench nodes, so its step is cut short and the peak of
section 3.2 is not reached. Stages 2 and 1 are estimated long. The schematic study must size the
settling delays of stages 5 and 4 on a transistor-level step, not on these figures.

5. Use
======

The analysis runs from the project root after a primitives run.

==================================================== =====================================================
Command                                              Does
==================================================== =====================================================
``signoff run signoff/primitives.toml``              writes build/signoff/primitives
``make budget``                                      runs the analysis on that run into build/budget.txt
``tclsh analysis/pump_budget.tcl -values F``         the same on other inputs (options below)
==================================================== =====================================================

The options and their defaults are listed below.

=========== ================================================= ==========================================
Option      Default                                           Holds
=========== ================================================= ==========================================
-values     build/signoff/primitives/spec/values.csv          rows mp_ron_w30 and cmim_c_w9p2_r4_c4
-report     build/signoff/primitives/report.json              CELL.wiring_fF of the cells in the table
-nodes      tests/cases/pump_nodes.csv                        terms of every A and O node
-limits     signoff/pulse_pump.limits.toml                    rows peak_ratio and rise_ns
=========== ================================================= ==========================================

A missing file, a line that does not parse, a corner or row missing from the values, a node
missing from the table, a wiring figure missing from the report and a limits file without either
row each stop the analysis with a message and exit 1. A missing primitives run is named as such.
An estimate under the peak_ratio row or over the rise_ns row is printed as a ``miss`` line, and
the summary counts them. Misses do not change the exit code, because they are results of the
design.
