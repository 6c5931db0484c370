=======================================
pumpcells primitives
=======================================

The pumpcells package draws the layout primitives of the pulse pump around the kit's Magic
device generators: the hv switches of every stage, the pump capacitor, the guard ring, and the lv
delay cell and NOR of the sequencer. A script of its own sizes the well junctions that extraction
does not see. Every cell passes the kit's DRC deck and LVS against its own schematic in
``signoff run signoff/primitives.toml``, with the exception given in section 3.4. Besides the
sizes under test, the library holds the four sizes that the pump stage adds
(hv_switch_pair_w20_l0p6_f4, hv_pmos_welltied_w60_l0p5_f6, hv_pmos_welltied_w1p1_l2_f1 and
cmim_array_w9p2_l9p2_r4_c5) and the three lv delay sizes that hold back one edge for the pump's
sequencer (lv_delay_n6_d4_l2_c1p5_fall, lv_delay_n6_d4_l2_c1p5_rise and
lv_delay_nor_n6_d4_l2_c1p5_fall), which pass the same checks in the same run.

1. hv switches
==============

1.1 Design
----------

The two hv switch primitives are the switches of every pump stage. hv_switch_pair is the S_GND
stack, MN2 on the substrate below MN3 in a p-well isolated by nBuLay, with MN3's bulk tied to its
source (MID). hv_pmos_welltied is S_VDD or S_CPL, an sg13_hv_pmos whose n-well is tied to a pin of
its own, so that the pump can put the well on the stage's top node. Both are drawn by the
``pumpcells`` package around the kit's device generators, which draw the fingers only. The
package draws the wells, the buried layer, the ties, the Metal1 gate strap, the Metal2 buses and
the labels.

Each device is fingered vertically. The gate contacts lie on top and are joined by a Metal1 strap.
Drains take Via1 to the upper Metal2 bus and sources to the lower one, so that the buses need no
crossing. In hv_switch_pair the upper buses of MN2 (drain) and MN3 (source) form one MID bus,
which also takes the bulk tie of MN3. The isolation n-well is a 1.6 um ring with its n+ tie on the
right side, and nBuLay lies 0.5 um inside its outer edge.

1.2 Ports
---------

The ports of hv_switch_pair are listed below.

====== ========= ==============================================================
Port   Layer     Function
====== ========= ==============================================================
TOP    Metal2    drain of MN3, the node that the stack blocks (O_k)
MID    Metal2    drain of MN2, source and bulk of MN3
BOT    Metal2    source of MN2 (VSS in the pump)
G2     Metal1    gate of MN2
G3     Metal1    gate of MN3 (a tap of a lower pumped node in the pump)
ISO    Metal1    isolation n-well and nBuLay (MID in the pump)
VSS    Metal1    substrate tie, bulk of MN2
====== ========= ==============================================================

The ports of hv_pmos_welltied are listed below.

====== ========= ==============================================================
Port   Layer     Function
====== ========= ==============================================================
D      Metal2    drain
S      Metal2    source
G      Metal1    gate
W      Metal1    n-well tie, bulk (A_k in the pump)
====== ========= ==============================================================

1.3 Parameters and sizes
------------------------

Each primitive takes a dict with the keys w (total width, um), l (drawn length, um) and nf
(fingers). A length below the rated one (0.60 um for sg13_hv_nmos, 0.50 um for sg13_hv_pmos,
SG13G2 Process Specification sections 2.1 to 2.6), a value off the 0.005 um grid, a finger under
1.04 um (the least that holds a Via1 on each of its two Metal2 buses), a missing, unknown or garbled key, and any kit but ihp-sg13g2 are refused with a message
that names the parameter. The tie lies on one side of the fingers only, so a device whose farthest
diffusion would lie more than 20 um from it (LU.a, LU.b) is refused as well. That allows 21
fingers of the PMOS at 0.5 um and 19 of the pair at 0.6 um. The cell name carries the size, for example
``hv_pmos_welltied_w30_l0p5_f3``.

The sizes under test are given below, with the layout area that signoff measured in the run of
section 1.4.

=================================== ====== ====== ==== ============
Cell                                w (um) l (um) nf   Area (um2)
=================================== ====== ====== ==== ============
hv_switch_pair_w2_l0p6_f1           2      0.6    1    72.1
hv_switch_pair_w5_l0p6_f1           5      0.6    1    105.5
hv_switch_pair_w10_l0p6_f2          10     0.6    2    124.1
hv_pmos_welltied_w4_l0p5_f1         4      0.5    1    19.6
hv_pmos_welltied_w30_l0p5_f3        30     0.5    3    61.0
hv_pmos_welltied_w100_l0p5_f10      100    0.5    10   132.3
=================================== ====== ====== ==== ============

1.4 Characterisation
--------------------

The bench ``benches/switch_char.sp`` runs on the extracted cells at every corner of the
primitives' limits. On-resistance is taken at VDD 0.8 V of gate drive (PMOS gate at VSS with its
source at VDD, pair gates at VDD) and 50 mV across the switch. Off current is taken with VDD
across the switch and the gates off, and the pair's MN3 gate at VDD. Each device instance has the
kit diodes of its wells beside it, from the includes of section 5 on the same nodes. Every figure
below comes from the run ``signoff run signoff/primitives.toml`` of 2026-12-23 with the
well-junction includes in the bench. That run ended SIGNOFF OPEN, open only on the LVS of the
guard rings (section 3.4).

ngspice puts its gmin (1 pS by default) across every diode. The six diodes of an isolation box
would then hold MID near ISO far harder than the fA leakage of the junction and of the off devices,
and the blocking pair would put more than 0.99 of 3.3 V on MID. The bench therefore sets gmin to
1e-18, and the figures at 1e-17 and 1e-20 differ from those by 0.2% at most. It also sets
noopiter, which starts the operating point with gmin stepping. In a deck of the conducting 2 um
pair alone, the plain Newton start ends on a false solution (MID at -2.1 V, 36 mA from VDD) in
which a p-well diode of the kit's isolbox (nbv = 0.1) breaks down at its inner node.

The on-resistance of the PMOS times its width is given below in kOhm·um.

============ ======= ======= ======= ======= =======
Cell         tt      ss_cold ff_hot  sf      fs
============ ======= ======= ======= ======= =======
w4           75.0    218.5   45.7    61.3    93.9
w30          77.2    221.9   47.1    63.3    96.4
w100         77.2    221.9   47.1    63.3    96.4
============ ======= ======= ======= ======= =======

The on-resistance of the switch pair (MN2 and MN3 in series) is given below in kOhm.

============ ======= ======= ======= ======= =======
Cell         tt      ss_cold ff_hot  sf      fs
============ ======= ======= ======= ======= =======
w2           25.4    42.5    19.8    31.5    20.9
w5           13.3    30.8    8.9     16.9    10.7
w10          6.67    15.4    4.46    8.47    5.36
============ ======= ======= ======= ======= =======

The off currents at 27 C are given below in pA, for each process corner.

============ ======= ======= ======= ======= =======
Cell         tt      ss      ff      sf      fs
============ ======= ======= ======= ======= =======
PMOS w4      0.14    0.038   0.56    0.28    0.073
PMOS w30     1.01    0.28    3.88    1.97    0.52
PMOS w100    3.36    0.92    12.9    6.57    1.75
pair w2      0.019   0.0056  0.079   0.010   0.038
pair w5      0.031   0.0093  0.126   0.016   0.062
pair w10     0.062   0.019   0.252   0.033   0.124
============ ======= ======= ======= ======= =======

The well junctions leave the on-resistance unchanged and lower the pair's off current by up to
2.4%, because the isolation junction's leakage from ISO lifts MID a little.

The pair blocks 3.3 V on TOP with MN2's gate at VSS, MN3's gate on a 2.0 V tap and ISO at 3.3 V.
MID then settles at 0.56 (ss_cold) to 0.60 (the other corners) of the blocked voltage, so MN2 sees
at most 2.0 V and MN3 at most 1.45 V across drain and source, 0.60 of the 3.3 V rating.
The widest pair draws 20 pA from TOP at ff_hot and under 0.4 pA at every corner at 27 C.

1.5 Rows
--------

The rows of ``signoff/primitives.toml`` are given below. Each holds at every corner on the
extracted netlist.

==================== ================================== ================= ====================
Row                  Figure                             Limit             Worst, where
==================== ================================== ================= ====================
mp_ron_w4            switch.ron_mp_w4_ohm_um            at most 233000    218527, ss_cold
mp_ron_w30           switch.ron_mp_w30_ohm_um           at most 233000    221901, ss_cold
mp_ron_w100          switch.ron_mp_w100_ohm_um          at most 233000    221901, ss_cold
mn_leak_w10          switch.leak_mn_w10_pa (27 C)       at most 10 pA     0.252, ff
pair_block_share_w2  switch.block_mid_w2_ratio          0.25 to 0.75      0.603, ff_hot
pair_block_share_w5  switch.block_mid_w5_ratio          0.25 to 0.75      0.603, ff_hot
pair_block_share_w10 switch.block_mid_w10_ratio         0.25 to 0.75      0.603, ff_hot
==================== ================================== ================= ====================

The rise-time budget of the pump assumes 222 kOhm·um for the hv PMOS at ss_cold and 0.8 V of
gate drive. The three PMOS rows allow 5% above that for the layout, and the widest cell meets them
with 4.8% to spare. The leakage row gives each of the five S_GND stacks a fifth of the 50 pA hold
target. The share rows hold each device of a blocking pair to between a quarter and three quarters
of the blocked voltage.

1.6 Checks
----------

On-resistance is checked against a second simulation. ``make check`` compares
``ron_mp_w4_ohm`` at tt (18751 ohm) with V/I of an operating point of one bare sg13_hv_pmos
of the same size at the same bias (``tests/cases/ron_op.sp``, 18750.7 ohm), and fails outside
5%.

Not covered yet: the bench is a DC operating point, so the well junctions enter its figures
through their leakage only. Their capacitance (section 5) loads the pump's nodes in the pulse,
hold, standby and stress benches of the pump, and the timing bench is not built yet. The bench holds ISO at VDD or at the blocked voltage,
while the pump ties ISO to the pair's own MID node (Pulse Charge Pump on SG13G2: Architecture,
section 5), so the blocking figures of section 1.4 are not yet those of the pump's connection.

2. cmim_array
=============

2.1 Design
----------

cmim_array is the pump capacitor C_k: rows by cols cap_cmim units in parallel. Each unit is drawn
by the kit's Magic generator ``sg13g2::cap_cmim_draw`` in a cell of its own (``CELL_unit``),
with ``guard 0``: the guard ring's pblock would make it a cap_rfcmim. The array cell places the
units at a pitch of the side plus 0.6 um (MIM.b) and draws the shared plates. One Metal5 sheet
reaches 0.6 um beyond the outer MIM edges (MIM.c) and joins every bottom plate (BOT). One
TopMetal1 sheet covers every unit's contact and the gaps between the units and joins every top
plate (TOP). The contacts are Vmim squares, as the kit's Magic writes them.

The array has nothing on Metal4 or below and no pblock, so it may lie over active circuitry, which
keeps Metal1 to Metal4 for the circuit underneath. No array is placed over devices yet. The first
layout that does so is the pump, where signoff's DRC judges the overlap.

The rules below come from the SG13G2 Layout Rules, section 6.11, as the kit's KLayout deck states
them.

* Over active: the deck holds no rule that relates a cap_cmim's MIM to Activ, GatPoly or the
  wells. Only a cap_rfcmim's pblock enters the substrate-tie rules, and only a pad (Pad.jR) keeps
  MIM away.
* Spacing and enclosure: MIM at least 1.14 um wide (MIM.a) and 0.6 um apart (MIM.b). Metal5
  encloses MIM by 0.6 um (MIM.c), and MIM encloses TopVia1 by 0.36 um (MIM.d). TopMetal1 outside a
  MIM stays 0.6 um from it (MIM.e). One device holds 1.3 um2 to 5625 um2 of MIM (MIM.f, MIM.g), and
  TopVia1 must lie over MIM (MIM.h). The array meets these with the generator's unit (contacts
  0.2 um inside the MIM edge), 0.6 um gaps and a 0.6 um Metal5 border.
* Slits: none are needed on MIM (Slt.e1). Slt.c asks for a slit only where Metal5 or TopMetal1
  outside MIM is wider than 30 um, and here that is the 0.6 um gaps and border only. A slit would
  have to stay 0.6 um from MIM (Slt.g).
* Plate density: Metal5 must cover 35% to 60% of the chip (M5.j, M5.k) and 25% to 75% of any
  800 um by 800 um window (M5Fil.h, M5Fil.k). TopMetal1 must cover 25% to 70% of the chip (TM1.c,
  TM1.d). The density rules give MIM no exemption. The array itself is nearly all Metal5 and
  TopMetal1, so its density is a budget of the floor plan. The largest array is 1584 um2, 0.25% of
  one window, and five pump stages take 1.2%. signoff runs the density rules only on cells with
  ``density = true``, so they are not checked here.
* Total MIM: MIM.gR recommends at most 174800 um2 of MIM for a chip. Five stages of the largest
  array hold 6771 um2, 3.9% of that.

2.2 Ports
---------

The ports of cmim_array are listed below.

====== ========= ==============================================================
Port   Layer     Function
====== ========= ==============================================================
TOP    TopMetal1 every top plate (PLUS of cap_cmim), the stage's charged node
BOT    Metal5    every bottom plate (MINUS of cap_cmim)
====== ========= ==============================================================

2.3 Parameters and sizes
------------------------

cmim_array takes a dict with the keys w and l (the MIM sides of one unit, um) and rows and cols
(counts). A side must lie from 2 um to 30 um, the generator's range. It must also be a multiple
of 0.01 um, not only of the 0.005 um grid: the generator centres the plate on its origin and
rounds both halves up, so 9.005 um would be drawn 9.01 um. Rows and cols run from 1 to 16. Sixteen
by sixteen units of 30 um would already hold more MIM than MIM.gR allows for a whole chip. A
missing, unknown or garbled key is refused with a message that names the parameter. The cell name
carries the size, for example ``cmim_array_w9p2_l9p2_r4_c4``. The schematic holds one
``cap_cmim`` per unit, top plate first.

The sizes under test are given below, with the layout area that signoff measured in the run of
section 2.4.

=============================== ====== ====== ==== ==== =========== ============
Cell                            w (um) l (um) rows cols MIM (um2)   Area (um2)
=============================== ====== ====== ==== ==== =========== ============
cmim_array_w2_l2_r1_c1          2      2      1    1    4           10.24
cmim_array_w12_l8_r2_c3         12     8      2    3    576         683.5
cmim_array_w9p2_l9p2_r4_c4      9.2    9.2    4    4    1354.2      1584
=============================== ====== ====== ==== ==== =========== ============

The smallest is the generator's least unit, where the TopMetal1 is widened to 1.64 um (TM1.a).
The middle one has unequal sides and unequal rows and cols. The largest is one pump stage.
Sixteen units of 9 um would give 1772.6 fF at the bcs corner by the formula of section 2.5, under
the 1800 fF row, so the sides are 9.2 um.

2.4 Characterisation
--------------------

The bench ``benches/cmim_char.sp`` runs on the extracted cells at every corner of the primitives'
limits. It puts 1 V of AC at 1 kHz on TOP with BOT grounded, and reads C = Im(I) / (2 pi f). The
substrate is ground too, so the extracted TOP-to-substrate capacitance is counted in. Every
figure below comes from the run ``signoff run signoff/primitives.toml`` of 2026-12-23, which ended
SIGNOFF OPEN on the LVS of the guard rings alone. ss_cold takes the wcs capacitor corner and ff_hot the bcs corner, and the other
three take typ.

The capacitance from TOP to BOT is given below in fF.

============ ======= ======= ======= ======= =======
Cell         tt      ss_cold ff_hot  sf      fs
============ ======= ======= ======= ======= =======
w2 r1 c1     6.674   7.273   6.076   6.674   6.674
w12 r2 c3    881.1   967.2   794.8   881.1   881.1
w9p2 r4 c4   2068.9  2271.5  1866.2  2068.9  2068.9
============ ======= ======= ======= ======= =======

The row of ``signoff/primitives.toml`` is given below. It holds at every corner on the extracted
netlist.

==================== ================================== ================= ====================
Row                  Figure                             Limit             Worst, where
==================== ================================== ================= ====================
cmim_c_w9p2_r4_c4    cmim.c_w9p2_l9p2_r4_c4_ff          at least 1800 fF  1866.2, ff_hot
==================== ================================== ================= ====================

A pump stage needs C_k = 2 pF. The bcs corner takes 10% off the MIM's area capacitance, so the
row asks for 1800 fF at every corner. The largest array meets it with 3.7% to spare.

2.5 Hand comparison
-------------------

The kit's cap_cmim is a 55 mOhm resistor in series with the model cmim_core. That model takes
CJ = cap_carea, which is 1.5 fF/um2 in the kit's cap_typ corner (x0.9 in cap_bcs, x1.1 in
cap_wcs). It also takes CJSW = 40 aF/um of perimeter, the same in every corner. One unit is therefore 1.5 w l + 0.08 (w + l) fF at typ. The temperature coefficients
(3.6 ppm/K) move the figures by less than 0.03% between -40 C and 85 C.

The bench at tt is compared with that hand figure below, in fF. The extracted plate parasitics
are listed with it: TopMetal1 over the Metal5 of the gaps (TOP to BOT) and the plates' wiring to
the substrate.

=========== ======== ======== ====== =========== =========== ===========
Cell        Hand     Bench    Ratio  TOP-BOT     TOP-sub     BOT-sub
=========== ======== ======== ====== =========== =========== ===========
w2 r1 c1    6.32     6.674    1.056  0.12        0.23        0.43
w12 r2 c3   873.6    881.1    1.009  3.68        3.79        7.97
w9p2 r4 c4  2054.9   2068.9   1.007  8.54        5.46        15.7
=========== ======== ======== ====== =========== =========== ===========

The bench exceeds the hand figure by exactly the TOP-BOT and TOP-sub parasitics. ``make check``
holds the largest array to the hand figure within 2% (``tests/test_cmim_capacitance.tcl``), with
the coefficients read from the kit's model files. That tolerance takes the 0.7% of parasitics
with room to spare. It still fails a lost unit (6%), a wrong corner (10%) or a side 0.2 um short
(4%). The test also checks the comparison itself at 1.99% and 2.01% on either side, at a factor
of 2, and with a garbled or missing figure. In the pump the bottom plate moves, and its 15.7 fF to
the substrate (0.8% of C_k) loads the node that drives it.

3. guard_ring
=============

3.1 Design
----------

guard_ring draws a closed ring around a box of w by h um whose lower-left corner is the cell
origin. The box is the area where the devices of a pump stage are placed, and no drawn layer of
the ring enters it. A p ring is a p+ substrate tie on VSS. An n ring is an n+ tie in an n-well of
its own, which the stage ties to a supply (VDD), and its n-well has the box as its hole. The tie
diffusion is 0.32 um wide, carries contacts all round and lies under a Metal1 ring 0.30 um wide,
which holds the pin. The n-well of an n ring encloses its tie by 0.62 um on both sides (NW.e1).

The ring is drawn in thick-oxide diffusion (hvpsd, hvnsd) because its ThickGateOx then merges
with that of the hv devices inside, whereas a thin-oxide ring has to keep 0.27 um (TGO.b) from the
ThickGateOx that Magic grows 0.27 um beyond their diffusion and out of the cell of
hv_switch_pair. The tie is 0.32 um wide, not 0.30 um, because Magic does not widen every side of
a ThickGateOx ring to the 0.86 um of TGO.f.

Devices in the box must keep the spaces below from the box edge, which follow from the SG13G2
Layout Rules, sections 5.1 to 5.5 and 5.16.

================================================ ============ ==============
Shape in the box                                 Space (um)   Rule
================================================ ============ ==============
p ring: n-well                                   0.62         NW.f1
p ring: Activ                                    0.21         Act.b
p ring: Metal1                                   0.21         M1.e
n ring: n-well of another net                    1.8          NW.b1
n ring: nBuLay of another net                    2.2          NBL.d
n ring: N+ Activ or substrate tie in ThickGateOx 0.62         NW.d1, NW.f1
================================================ ============ ==============

3.2 Ports
---------

The port of guard_ring is listed below.

====== ========= ==============================================================
Port   Layer     Function
====== ========= ==============================================================
VSS    Metal1    p ring, substrate tie
VDD    Metal1    n ring, n-well and its tie
====== ========= ==============================================================

3.3 Parameters and least box
----------------------------

guard_ring takes a dict with the keys kind (p or n), w and h (um, at most 1000 um). A kind other
than p or n, a value off the 0.005 um grid, and a missing, unknown or garbled key are refused with
a message that names the parameter. The cell name carries the kind and the size, for example
``guard_ring_p_w20_h10``.

A box smaller than the hole that the rules allow is refused. The least box of each kind is given
below.

====== ============== ============== ============================================================
Kind   Least w, h     Least w·h      Rule
====== ============== ============== ============================================================
p      0.21 um        0.15 um2       Activ space across the hole (Act.b), enclosed area (Act.e)
n      0.62 um                       n-well notch across the hole (NW.b)
====== ============== ============== ============================================================

3.4 Sizes
---------

The sizes under test are given below, with the layout area that signoff measured in the run
``signoff run signoff/primitives.toml`` of 2026-12-23. The area includes the ThickGateOx that
Magic grows around the tie.

=================================== ==== ====== ====== ============
Cell                                Kind w (um) h (um) Area (um2)
=================================== ==== ====== ====== ============
guard_ring_p_w0p62_h0p62            p    0.62   0.62   3.24
guard_ring_n_w0p62_h0p62            n    0.62   0.62   13.99
guard_ring_p_w40_h14                p    40     14     625.1
=================================== ==== ====== ====== ============

All three pass the kit's DRC deck in that run. signoff's LVS refuses a schematic with no device
("the schematic holds no device"), so the LVS of the rings is a pending row of
``signoff/pending``. In its place ``make check`` extracts each ring in Magic and requires its one
port and no device, and it checks that the ring's diffusion and Metal1 in the saved cell each
form one piece around the box.

4. lv delay cell and NOR
========================

4.1 Design
----------

The sequencer of the pump is built from two lv cells and their combination. lv_delay is a
non-inverting chain of ``stages`` inverters. The first stages - 2 are slow inverters, each with a
minimum NMOS, a long narrow PMOS and a gate load on its output, a square sg13_lv_pmos of side
``load`` whose source, drain and bulk lie on VDD. A small buffer and an output inverter of the
chosen drive follow. lv_nor2 is a 2-input NOR with two NMOS in parallel and two PMOS in series,
the PMOS of input A on the VDD side. lv_delay_nor is the delay cell driving input A of the NOR, so
that Y = NOR(OUT, B), and it keeps OUT as a port.

In the kit's models the lv NMOS leaks more when it is drawn longer, while the lv PMOS leaks less.
Every NMOS therefore stays at the least length, and the delay is set by the length of the slow
PMOS and by the gate loads. The slow stages pull up through the long PMOS and discharge through
the short NMOS, so their count is kept even: each pair of slow stages then has one slow rise in
the path of either input edge.

A gate load on a node that is low is an inverted PMOS, and its gate draws current through the
oxide: 0.50 nA for one 1.5 um load at ff, 27 C and VDD 1.2 V, against 0.04 nA for an off
0.15 um NMOS (single devices, operating point). A cell may therefore hold back one output edge
only. It then carries loads only on the nodes that rise on that edge, the odd nodes for a falling
output and the even ones for a rising output, and its other edge takes a fifth to a third of the
time (section 4.5). Those nodes are high once the held edge has passed, so a cell that holds back
the edge by which its chain returns to rest draws no load current at rest. The first PMOS switches
on the cell's input edge, which is fast, and a long one pushes its channel charge into n1. Where
n1 carries no load (edge rise), that moved n1 0.33 V above VDD and 0.17 V below VSS in the pump at
sf and VDD 1.2 V (a scratch copy of the stress deck, 2026-12-26, not kept), so that PMOS then has
the buffer's length. The devices of the schematics are listed below.

============ =========================== ======================= =======================
Instances    Function                    NMOS W / L (um)         PMOS W / L (um)
============ =========================== ======================= =======================
XN1, XP1 ... slow inverters, stages - 2  0.15 / 0.13             0.15 / lp
XP1          first, n1 with no load                              0.15 / 0.20
XC1 ...      gate load on a slow node    none                    load / load
next pair    buffer                      0.15 / 0.13             0.30 / 0.20
last pair    output inverter             drive x 0.30 / 0.13     drive x 0.45 / 0.20
XNA, XNB     NOR pull-down, in parallel  drive x 0.30 / 0.13     none
XPA, XPB     NOR pull-up, in series      none                    drive x 0.90 / 0.20
============ =========================== ======================= =======================

4.2 Ports
---------

The ports of lv_delay are listed below.

====== ========= ==============================================================
Port   Layer     Function
====== ========= ==============================================================
IN     Metal1    input, gates of the first inverter
OUT    Metal2    output, IN delayed and not inverted
VDD    Metal1    supply rail, n-well ties
VSS    Metal1    ground rail, substrate ties
====== ========= ==============================================================

The ports of lv_nor2 are listed below.

====== ========= ==============================================================
Port   Layer     Function
====== ========= ==============================================================
A      Metal1    input, gates of XNA and of XPA (VDD side)
B      Metal1    input, gates of XNB and of XPB (output side)
Y      Metal2    output, NOR of A and B
VDD    Metal1    supply rail, n-well ties
VSS    Metal1    ground rail, substrate ties
====== ========= ==============================================================

The ports of lv_delay_nor are listed below.

====== ========= ==============================================================
Port   Layer     Function
====== ========= ==============================================================
IN     Metal1    input of the delay cell
B      Metal1    input B of the NOR
OUT    Metal1    delayed IN, which drives input A of the NOR
Y      Metal2    output, NOR of OUT and B
VDD    Metal1    supply rail, n-well ties
VSS    Metal1    ground rail, substrate ties
====== ========= ==============================================================

4.3 Parameters and sizes
------------------------

lv_delay and lv_delay_nor take a dict with the keys stages (2 to 12), drive (1 to 8), lp
(0.13 um to 4.0 um), load (0 or 0.5 um to 4.0 um) and edge (both, rise or fall), which may be
left out and is then both. stages must be even, because an odd count would invert. A load under
0.5 um other than none is refused, and so is edge rise or fall without a load. lv_nor2 takes drive alone, and
lv_delay_nor gives its NOR the drive of its delay cell. A value off the 0.005 um grid, a value out
of range, and a missing, unknown or garbled key are refused with a message that names the
parameter.

A device wider than a finger of the row (0.6 um for an NMOS, 1.5 um for a PMOS) is split into the
fewest equal fingers whose width lies on the grid, and its schematic carries that ng. A load that
cannot be split that way is refused. For example, 1.535 um is 307 grid steps, a prime, while
1.505 um becomes seven fingers of 0.215 um. The cell names carry the parameters, for example
``lv_delay_n6_d4_l2_c1p5``, ``lv_nor2_d4`` and ``lv_delay_nor_n6_d4_l2_c1p5``, and a held edge
other than both ends the name, as in ``lv_delay_n6_d4_l2_c1p5_fall``.

The sizes under test are given below. The width is that of the drawn rails, and every cell is
4.77 um high (section 4.4). The area is the one that signoff measured in the run of section 4.5,
whose bounding box adds 0.03 um of implant below the VSS tie.

=============================== ====== ===== ===== ====== ========== ========== ===================
Cell                            stages drive lp    load   Width (um) Area (um2) Split into fingers
                                             (um)  (um)
=============================== ====== ===== ===== ====== ========== ========== ===================
lv_delay_n4_d1_l0p5_c0          4      1     0.5   0      5.49       26.35      none
lv_delay_n4_d2_l2_c1            4      2     2.0   1.0    12.27      58.90      none
lv_delay_n6_d4_l2_c1p5          6      4     2.0   1.5    24.53      117.7      output NMOS and PMOS, 2 each
lv_nor2_d1                             1                  2.59       12.43      none
lv_nor2_d2                             2                  3.75       18.00      PMOS, 2 each
lv_nor2_d4                             4                  4.91       23.57      NMOS 2, PMOS 3 each
lv_delay_nor_n4_d1_l0p5_c0      4      1     0.5   0      8.08       38.78      none
lv_delay_nor_n4_d2_l2_c1        4      2     2.0   1.0    16.02      76.90      NOR PMOS, 2 each
lv_delay_nor_n6_d4_l2_c1p5      6      4     2.0   1.5    29.44      141.3      as its children
lv_delay_n6_d4_l2_c1p5_fall     6      4     2.0   1.5    19.75      94.80      output NMOS and PMOS, 2 each
lv_delay_n6_d4_l2_c1p5_rise     6      4     2.0   1.5    17.95      86.16      output NMOS and PMOS, 2 each
lv_delay_nor_n6_d4_l2_c1p5_fall 6      4     2.0   1.5    24.66      118.4      as its children
=============================== ====== ===== ===== ====== ========== ========== ===================

The last three hold back one edge: loads on n1 and n3 for a falling output, on n2 and n4 for a
rising one.

4.4 Layout
----------

Every lv cell is one row in the manner of a standard cell, so that cells abut and can stand in a
strip under the pump capacitor. The levels of the row are given below, from the bottom of the VSS
tie.

============================================== ==============
Level                                          y (um)
============================================== ==============
VSS rail, Metal1 over a p+ substrate tie       0 to 0.30
lowest NMOS channel edge                       0.63
NMOS gate contacts, centre                     1.45
track (Metal1 gate bars, Metal2 drain bars)    1.71 to 1.92
n-well, lower edge                             1.71
PMOS gate contacts, centre                     2.18
highest PMOS channel edge                      3.90
VDD rail, Metal1 over an n+ well tie           4.23 to 4.53
n-well, upper edge                             4.77
============================================== ==============

A gate keeps 0.33 um from the tie below or above it (pSD.j and pSD.i, 0.30 um, with the
implant's enclosure of the tie, as Magic's rules combine them). The gate contacts keep the Metal1 space (M1.b) from the bars of the track.
Every device comes from the kit's generator in a cell of its own, with its gate contacts facing
the track and its fingers joined by the generator's Metal1 gate strap. These cells are named by
size (for example ``lv_pmos_w1p5_l1p5_f1``), are shared by all lv cells and are committed in
``layout`` with the others.

The NMOS and PMOS of an inverter or of a NOR input share one gate centre, and one Metal1 stub
joins their gate contacts across the track. Source columns on a rail run on Metal1 into the rail.
Every other column gets a Via1 and a Metal2 strap to its net's bar on the track. The Metal1 under
such a via is 0.315 um long and grows away from the gate contacts, for the least Metal1 area
(M1.d). In lv_delay the Metal2 bar of each node ends in a Via1 to the Metal1 bar that feeds the
next gates and the node's gate load, placed right of the stage's own gate stub. The next stage is
moved right until its drains keep the Metal2 space from that via. In lv_nor2 the node between
the series PMOS runs on a Metal2 bar over the VDD rail.

The kit's generator widens the Metal1 of a short gate contact for its area. On a dogbone device
(a finger under 0.3 um) that Metal1 can then lie 0.145 um from the diffusion contacts, under
M1.b (the 0.15 um by 0.5 um PMOS of lv_delay_n4_d1_l0p5_c0 is one). The primitive measures each
device after drawing it and draws it again with the gate contact further out
(``gate_to_polycont``) until the space holds. A corner is held to the space in both directions,
as Magic's own rules check it, which also moves the contact of the 2 um long slow PMOS.

The ties run across the whole cell, so every diffusion lies within the row's height of its tie,
far inside the 20 um of LU.a and LU.b. The ties stop 0.24 um short of the cell's sides, and
devices keep half a diffusion space (NMOS) or the n-well's enclosure (PMOS) from them, so that
cells abut with their rails and n-wells joined. lv_delay_nor places its two children side by side
in this way, without flattening them. A Via1 on the delay cell's output bar and a Metal1 bar on the
track carry OUT to the NOR's input A, and the combined cell repeats the children's metal under
each of its labels.

4.5 Characterisation
--------------------

The bench ``benches/lv_char.sp`` runs the twelve lv cells, each from a supply source of its own and
with the kit diodes of its wells from its well-junction include. One input drives every cell. It
rises at 10 ns and falls at 210 ns, each edge a 100 ps ramp from rail to rail, and every output
port carries 10 fF to ground. Delays run from 50% of VDD at the input to 50% of VDD at the output,
and rise and fall name the edge at the output. The cells are driven as listed below.

====================== ====================== ============ ==========================================
Cell                   Switched input         Other input  Delay measured
====================== ====================== ============ ==========================================
lv_delay               IN                                  IN to OUT
lv_nor2                A                      B on VSS     A to Y
lv_nor2, second copy   B                      A on VSS     B to Y
lv_delay_nor           IN                     B on VSS     IN to Y (OUT loaded with 10 fF as well)
====================== ====================== ============ ==========================================

The supply leakage is the VDD current of each cell at an operating point, once with the input low
and once with it high, with B on VSS in both. A transient average does not settle within a
practical run, because with A high the node between the two PMOS of a NOR discharges only through
the off upper PMOS. The transient uses gear integration with trtol=1 and a largest step of 0.5 ns,
which keeps the delays within 1.1% of a run at 20 ps steps, where the default integration is up
to 4.2% off for the sub-ns delays. ngspice puts gmin across every junction of the kit's well
diodes, 3.2 pA for one ddnwpsub at 0.8 V, which is more than a whole cell draws at ss_cold, so the
bench lowers gmin to 1e-18. No delay moves.

Every figure of this section comes from the extracted cells in the run ``signoff run
signoff/primitives.toml`` of 2026-12-26 on the tree of commit 171591a, at each corner's own
temperature unless a table says 27 C. The nine cells that the run of 2026-12-24 held give the
same figures in both runs. The delays of the delay cells from IN to OUT are given below in ns.

=============================== ======= ======= ======= ======= =======
Cell, edge                      tt      ss_cold ff_hot  sf      fs
=============================== ======= ======= ======= ======= =======
lv_delay_n4_d1_l0p5_c0 rise     1.26    1.81    0.895   1.21    1.34
lv_delay_n4_d1_l0p5_c0 fall     1.30    1.91    0.911   1.29    1.34
lv_delay_n4_d2_l2_c1 rise       10.3    12.3    7.86    9.73    10.9
lv_delay_n4_d2_l2_c1 fall       12.7    14.9    9.85    12.0    13.6
lv_delay_n6_d4_l2_c1p5 rise     40.2    46.2    31.4    37.9    42.8
lv_delay_n6_d4_l2_c1p5 fall     43.3    49.3    34.1    40.7    46.3
..._c1p5_fall rise              10.2    13.5    7.74    10.2    10.4
..._c1p5_fall fall              38.9    44.5    27.9    36.3    41.4
..._c1p5_rise rise              37.5    42.8    28.0    35.0    40.1
..._c1p5_rise fall              7.98    10.7    6.09    7.99    8.18
=============================== ======= ======= ======= ======= =======

The rows marked ``..._c1p5_fall`` and ``..._c1p5_rise`` are lv_delay_n6_d4_l2_c1p5_fall and
lv_delay_n6_d4_l2_c1p5_rise. Their held edge is 6% to 18% faster than the same edge of
lv_delay_n6_d4_l2_c1p5, because the nodes that fall on it no longer carry a load of their own.

The wiring of the layout makes the extracted cells slower than their schematics, by 47% for
lv_delay_n4_d1_l0p5_c0 (1.26 ns against 0.856 ns at tt) and by 15% for lv_delay_n4_d2_l2_c1
(10.3 ns against 8.96 ns), the schematic figures from ``signoff sim signoff/primitives.toml lv
--schematic`` of the same day. The delays spread 1.5 times (lv_delay_n6_d4_l2_c1p5) to 2.1 times
(lv_delay_n4_d1_l0p5_c0) from ff_hot to ss_cold, less than the hv switches, so the settling delay
is shortest against the switches' time constants at ss_cold.

The delays of the NORs are given below in ns.

=============================== ======= ======= ======= ======= =======
Cell, input, edge               tt      ss_cold ff_hot  sf      fs
=============================== ======= ======= ======= ======= =======
lv_nor2_d1 A rise               0.424   0.561   0.315   0.370   0.483
lv_nor2_d1 A fall               0.285   0.490   0.194   0.350   0.235
lv_nor2_d1 B rise               0.396   0.535   0.289   0.344   0.453
lv_nor2_d1 B fall               0.258   0.445   0.175   0.314   0.215
lv_nor2_d2 A rise               0.269   0.349   0.203   0.237   0.304
lv_nor2_d2 A fall               0.189   0.299   0.135   0.226   0.159
lv_nor2_d2 B rise               0.241   0.322   0.177   0.210   0.274
lv_nor2_d2 B fall               0.164   0.261   0.117   0.193   0.141
lv_nor2_d4 A rise               0.192   0.242   0.148   0.170   0.215
lv_nor2_d4 A fall               0.140   0.216   0.102   0.166   0.119
lv_nor2_d4 B rise               0.166   0.220   0.124   0.147   0.187
lv_nor2_d4 B fall               0.118   0.182   0.0869  0.138   0.103
=============================== ======= ======= ======= ======= =======

The delays of the combined cells from IN to Y are given below in ns. The NOR inverts, so a rise
at Y follows a fall at IN.

=============================== ======= ======= ======= ======= =======
Cell, edge                      tt      ss_cold ff_hot  sf      fs
=============================== ======= ======= ======= ======= =======
lv_delay_nor_n4_d1_l0p5_c0 rise 1.94    2.92    1.35    1.91    2.01
lv_delay_nor_n4_d1_l0p5_c0 fall 1.94    2.92    1.34    1.93    1.99
lv_delay_nor_n4_d2_l2_c1 rise   13.1    15.6    10.2    12.4    14.0
lv_delay_nor_n4_d2_l2_c1 fall   10.8    13.1    8.26    10.3    11.4
lv_delay_nor_n6_d4_l2_c1p5 rise 43.7    49.9    34.4    41.1    46.7
lv_delay_nor_n6_d4_l2_c1p5 fall 40.8    46.8    31.9    38.5    43.4
..._c1p5_fall rise              39.2    45.0    28.2    36.7    41.8
..._c1p5_fall fall              10.6    14.1    8.03    10.6    10.7
=============================== ======= ======= ======= ======= =======

The row marked ``..._c1p5_fall`` is lv_delay_nor_n6_d4_l2_c1p5_fall, whose rise at Y follows the
held fall of its delay cell.

The supply leakage with the input low is given below in pA, at each corner's own temperature.
The bench prints it in nA.

=============================== ======= ======= ======= ======= =======
Cell                            tt      ss_cold ff_hot  sf      fs
=============================== ======= ======= ======= ======= =======
lv_delay_n4_d1_l0p5_c0          14.8    0.450   1489    25.4    23.7
lv_delay_n4_d2_l2_c1            37.6    5.28    1763    63.6    37.5
lv_delay_n6_d4_l2_c1p5          110     20.1    3251    191     87.0
lv_nor2_d1                      15.6    1.59    815     14.7    29.0
lv_nor2_d2                      34.3    3.17    1569    30.5    61.9
lv_nor2_d4                      69.6    6.59    3141    62.8    124
lv_delay_nor_n4_d1_l0p5_c0      30.5    2.04    2304    40.2    52.7
lv_delay_nor_n4_d2_l2_c1        71.8    8.45    3331    94.1    99.4
lv_delay_nor_n6_d4_l2_c1p5      180     26.7    6391    253     211
lv_delay_n6_d4_l2_c1p5_fall     40.4    2.66    2986    72.2    46.9
lv_delay_n6_d4_l2_c1p5_rise     107     19.1    3241    186     85.0
lv_delay_nor_n6_d4_l2_c1p5_fall 110     9.25    6127    135     171
=============================== ======= ======= ======= ======= =======

The supply leakage with the input high is given below in pA, at each corner's own temperature.

=============================== ======= ======= ======= ======= =======
Cell                            tt      ss_cold ff_hot  sf      fs
=============================== ======= ======= ======= ======= =======
lv_delay_n4_d1_l0p5_c0          14.9    0.536   1363    23.1    25.5
lv_delay_n4_d2_l2_c1            40.3    5.68    1711    56.1    51.5
lv_delay_n6_d4_l2_c1p5          114     21.0    3139    163     124
lv_nor2_d1                      10.3    0.00933 802     27.0    3.80
lv_nor2_d2                      20.7    0.0186  1604    53.9    7.59
lv_nor2_d4                      38.6    0.0344  2962    98.6    14.4
lv_delay_nor_n4_d1_l0p5_c0      25.7    0.622   2168    50.5    30.0
lv_delay_nor_n4_d2_l2_c1        62.4    5.92    3323    111     61.6
lv_delay_nor_n6_d4_l2_c1p5      156     21.5    6116    264     143
lv_delay_n6_d4_l2_c1p5_fall     114     21.1    3138    163     124
lv_delay_n6_d4_l2_c1p5_rise     47.2    3.64    3235    55.0    84.3
lv_delay_nor_n6_d4_l2_c1p5_fall 156     21.5    6116    264     143
=============================== ======= ======= ======= ======= =======

With its loads on the nodes that are high while its input is low, lv_delay_n6_d4_l2_c1p5_fall
draws 37% of the leakage of lv_delay_n6_d4_l2_c1p5 at tt with the input low, and
lv_delay_n6_d4_l2_c1p5_rise 41% with the input high. With the other input level the loads that
they keep are inverted and they draw about as much as lv_delay_n6_d4_l2_c1p5. At ff and 85 C the NMOS
leakage outweighs the gate current.

The supply leakage of the combined cells at 27 C, the condition of the pump's standby row, is
given below in pA, first with the input low and then with it high.

=============================== ======= ======= ======= ======= =======
Cell, input low                 tt      ss_cold ff_hot  sf      fs
=============================== ======= ======= ======= ======= =======
lv_delay_nor_n4_d1_l0p5_c0      30.5    4.12    232     40.2    52.7
lv_delay_nor_n4_d2_l2_c1        71.8    13.8    392     94.1    99.4
lv_delay_nor_n6_d4_l2_c1p5      180     40.3    860     253     211
lv_delay_nor_n6_d4_l2_c1p5_fall 110     17.4    661     135     171
=============================== ======= ======= ======= ======= =======

=============================== ======= ======= ======= ======= =======
Cell, input high                tt      ss_cold ff_hot  sf      fs
=============================== ======= ======= ======= ======= =======
lv_delay_nor_n4_d1_l0p5_c0      25.7    3.02    202     50.5    30.0
lv_delay_nor_n4_d2_l2_c1        62.4    11.6    357     111     61.6
lv_delay_nor_n6_d4_l2_c1p5      156     35.1    753     264     143
lv_delay_nor_n6_d4_l2_c1p5_fall 156     35.1    753     264     143
=============================== ======= ======= ======= ======= =======

At ff and 85 C the NMOS at the least length carry most of the leakage, and the 0.20 um PMOS of
the buffer, output and NOR stages add 0.89 nA/um (single devices with 0.8 V across them). Fifteen
lv_delay_nor_n4_d1_l0p5_c0 cells, one for each switch command of the pump, would draw 35 nA
there, more than half of the 62 nA of the standby row. That crossing is not a corner of the
specification, and the pump's crossings study will judge it.

4.6 Rows
--------

The rows of ``signoff/primitives.toml`` for the lv cells are listed below. Every row holds in the
run named in section 4.5.

======================= ======================================== ============== ================== ================
Row                     Figure                                   Limit          Worst, where       Condition
======================= ======================================== ============== ================== ================
lv_delay_rise_n4_d1     lv.delay_rise_n4_d1_l0p5_c0_ns           at least 0.5   0.895, ff_hot      every corner
lv_delay_fall_n4_d1     lv.delay_fall_n4_d1_l0p5_c0_ns           at least 0.5   0.911, ff_hot      every corner
lv_leak_low_n4_d1       lv.leak_low_nor_n4_d1_l0p5_c0_na         at most 2 nA   0.232, ff_hot      27 C
lv_leak_high_n4_d1      lv.leak_high_nor_n4_d1_l0p5_c0_na        at most 2 nA   0.202, ff_hot      27 C
lv_leak_low_n4_d2       lv.leak_low_nor_n4_d2_l2_c1_na           at most 2 nA   0.392, ff_hot      27 C
lv_leak_high_n4_d2      lv.leak_high_nor_n4_d2_l2_c1_na          at most 2 nA   0.357, ff_hot      27 C
lv_leak_low_n6_d4       lv.leak_low_nor_n6_d4_l2_c1p5_na         at most 2 nA   0.860, ff_hot      27 C
lv_leak_high_n6_d4      lv.leak_high_nor_n6_d4_l2_c1p5_na        at most 2 nA   0.753, ff_hot      27 C
lv_leak_low_n6_d4_fall  lv.leak_low_nor_n6_d4_l2_c1p5_fall_na    at most 2 nA   0.661, ff_hot      27 C
lv_leak_high_n6_d4_fall lv.leak_high_nor_n6_d4_l2_c1p5_fall_na   at most 2 nA   0.753, ff_hot      27 C
======================= ======================================== ============== ================== ================

The non-overlap of a stage is one lv_delay_n4_d1_l0p5_c0 of the rising-edge chain, a NOR and the
stage's drivers, and the hand analysis gives it 1 ns. The cell alone must give half of that at
every corner, so that the spacing does not rest on the driver skew. The standby row of the pump
allows 62 nA from VDD at 0.8 V at 27 C and every process corner. Half of it goes to the lv timing,
which makes one NOR command for each of the 15 switches of five stages, so each combined cell may
draw 2 nA.

``make check`` compares the delays of lv_delay_n4_d2_l2_c1 at tt with a second simulation
(``tests/test_lv_delay.tcl``). The bench runs on the cell's schematic through ``signoff sim
--schematic``, and the deck ``tests/cases/lv_delay_flat.sp`` writes the same ten kit devices out
flat, with the bench's input edges and load, and measures both edges with ``meas`` at 20 ps steps
and the default integration. Each edge must agree with its own within 10%. At tt the fall is 1.19
times the rise, so a swapped edge fails both comparisons, and the test also fails when the flat
deck's two edges lie within the tolerance of each other. In ``make check`` of 2026-12-24 the
bench gave 8.958 ns and 10.690 ns and the flat deck 8.987 ns and 10.751 ns. The comparison itself
is checked at 9.9% and 10.1% on either side, at a factor of 2 both ways, with the two edges
exchanged, and with a missing or garbled figure.

Input edges other than 100 ps, loads other than 10 fF, input B of the combined cell and VDD 1.2 V
are not characterised.

4.7 Checks
----------

All twelve cells pass the kit's DRC deck and LVS in the run ``signoff run
signoff/primitives.toml`` of 2026-12-26 named in section 4.5. signoff's LVS flattens lv_delay_nor and compares the gate loads like any other
device, for example four 1.5 um by 1.5 um PMOS on each side in lv_delay_n6_d4_l2_c1p5.

``make check`` runs ``tests/magic_params_lv.tcl`` in Magic. It refuses an odd stages, a load of
0.005 um, 0.25 um and 0.495 um, a load that cannot be split into fingers, missing, unknown and
garbled keys, every key just past its range, including a drive of 0 and 9, an edge that is not
both, rise or fall, and an edge rise or fall without a load, and it accepts edge rise at the least
load. It checks the names of cells that hold back one edge, the nodes that carry their loads
(n1 and n3 for fall, n2 and n4 for rise in six stages, n1 or n2 in four) and the length of the
first PMOS (0.2 um for rise, lp for fall, both and no load). It checks the
finger counts on either side of each limit, the clearance of the gate contacts with the pad on
either side of the contacts and just inside and outside 0.18 um, and a garbled schematic line.
It draws ten more sizes (two stages, twelve stages, the least load, a load split into fingers,
drives of 3 and 8, a held fall and a combined cell with a held rise) and requires every port as a
label on metal and the same row height in each.

The well-junction includes (section 5) give each cell one ddnwpsub, its n-well on VDD. Their
areas and perimeters are given below.

=============================== ============== ==============
Cell                            n-well (um2)   perimeter (um)
=============================== ============== ==============
lv_delay_n4_d1_l0p5_c0          16.80          17.10
lv_delay_n4_d2_l2_c1            37.55          30.66
lv_delay_n6_d4_l2_c1p5          75.06          55.18
lv_nor2_d1                      7.93           11.30
lv_nor2_d2                      11.48          13.62
lv_nor2_d4                      15.02          15.94
lv_delay_nor_n4_d1_l0p5_c0      24.72          22.28
lv_delay_nor_n4_d2_l2_c1        49.02          38.16
lv_delay_nor_n6_d4_l2_c1p5      90.09          65.00
lv_delay_n6_d4_l2_c1p5_fall     60.44          45.62
lv_delay_n6_d4_l2_c1p5_rise     54.93          42.02
lv_delay_nor_n6_d4_l2_c1p5_fall 75.46          55.44
=============================== ============== ==============

Each is the cell's width times the 3.06 um of the n-well (lv_nor2_d1: 2.59 um x 3.06 um). The
combined cell's well is one piece across both children.

5. Well junctions
=================

Magic's extraction rules for the kit give the n-well, p-well and nBuLay nets no junction, and the
MOS models carry none. Every bench therefore adds the wells as the kit's diodes, from an include
written for each cell by ``checks/well_junctions.tcl``. The script runs in Magic batch mode with
the kit's magicrc and takes its inputs from the environment (WELLS_LAYOUT, the .mag file,
WELLS_OUT, the include, and WELLS_PATH, more folders of subcells). ``make wells`` writes the
includes of every cell in ``netlist/wells`` to ``build/wells`` from ``build/mag``. The committed
includes are written from ``layout`` by ``make wells WELL_MAG=layout WELL_DIR=netlist/wells``, and
``make check`` compares them with fresh ones.

The script reads the layout and each of its subcells line by line first, because Magic reads a
broken or truncated file in part without an error. A missing, unreadable or garbled layout stops
it with a message and a non-zero exit, and no include is left behind. It then flattens the cell,
selects the net under each label of the top cell from the label's own layer, and saves the
selection, whose n-well, nBuLay and p-well rectangles it reads back. Area and perimeter are those
of the union of a net's rectangles, so that overlaps count once and a notched or L-shaped well
comes out right. Every piece of well must lie on a labelled net, and the net names the well.

A net with n-well or nBuLay gets ddnwpsub to the substrate, sized by the union of its n-well and
nBuLay. When the p-well of another net lies over its nBuLay, the pair becomes one isolbox, whose
outer box counts toward the substrate junction and whose inner p-well toward the p-well junction.
A p-well that lies partly off its nBuLay, or two p-well nets over one nBuLay, are refused. A p-well
over no nBuLay is the substrate and gets no diode. The kit's subcircuits take ab, pb, aw and pw
from the instance over their own ``.params`` (in ngspice, ddnwpsub with w = 5.28 um and
l = 11.56 um gives 25.77 fF at 0 V, exactly as w = l = 3 um with ab and pb of the same well), so
the include gives the measured values and no w or l. This matters for the isolation box, whose
model would otherwise derive the p-well from a 1.05 um ring, while the pair's ring is 1.6 um wide.

The include holds one subcircuit, ``CELL_wells``. Its first line names the cell, the second the
script and the layout it read, and a comment before each diode gives its area and perimeter. A
cell with no well gets a subcircuit with the SUB port alone and a line that says so. The deck
loads the diode models (``.lib cornerDIO.lib dio_tt`` or its corner). The ports are listed below.

=================== ===============================================================================
Port                Connects
=================== ===============================================================================
well nets           one port for each n-well, nBuLay or isolated p-well net, in the cell's port order
SUB                 the substrate (VSS of hv_switch_pair, ground for hv_pmos_welltied)
=================== ===============================================================================

The include of hv_pmos_welltied has the ports W SUB, and that of hv_switch_pair the ports
MID ISO SUB, with isolbox MID ISO SUB inside.

The wells of the six cells are given below. Areas and perimeters are those of the committed
includes. The capacitances come from the ngspice AC analysis of ``tests/cases/wells_cap.sp``
(tt, 27 C, 1 MHz) in the ``make check`` of 2026-12-23, with the n-well or ISO driven and MID and
the substrate at 0 V. For the pair they hold both junctions of the box.

=============================== ======== ================ ============== ========== ==========
Cell                            Diode    n-well, nBuLay   p-well         C at 0 V   C at 1 V
                                         um2 / um         um2 / um       fF         fF
=============================== ======== ================ ============== ========== ==========
hv_pmos_welltied_w4_l0p5_f1     ddnwpsub 19.57 / 18.16    none           15.54      11.39
hv_pmos_welltied_w30_l0p5_f3    ddnwpsub 61.04 / 33.68    none           25.77      18.69
hv_pmos_welltied_w100_l0p5_f10  ddnwpsub 132.25 / 46.00   none           36.57      26.05
hv_switch_pair_w2_l0p6_f1       isolbox  44.51 / 26.70    12.03 / 13.90  37.71      27.72
hv_switch_pair_w5_l0p6_f1       isolbox  65.15 / 32.70    23.07 / 19.90  55.28      40.63
hv_switch_pair_w10_l0p6_f2      isolbox  74.43 / 34.66    29.22 / 21.86  63.65      46.78
=============================== ======== ================ ============== ========== ==========

The n-wells agree with Pulse Charge Pump on SG13G2: Architecture, section 4.3 (26 fF for the
30 um PMOS, 37 fF for the 100 um one). Its 69 fF for the 5 um isolation box came from isolbox
at w and l alone, whose 1.05 um ring leaves a p-well of 4.78 um x 7.37 um (35.23 um2, 24.3 um)
and 43.4 fF of p-well junction. The drawn 1.6 um ring leaves 3.68 um x 6.27 um, so the p-well
junction is 29.7 fF and the box 55.3 fF. The substrate part, 25.6 fF, is the 26 fF of that table.

``make check`` compares the script with hand calculations from the drawing procedures and rule
values: the n-well of hv_pmos_welltied_w30_l0p5_f3 (5.28 um x 11.56 um), the isolation box of
hv_switch_pair_w5_l0p6_f1 (6.88 um x 9.47 um around a 3.68 um x 6.27 um p-well) and a U-shaped
test well, each within 0.001 um2 or um. It compares every capacitance of the table at 0 V and 1 V
with the kit's junction coefficients within 1%, and refuses both includes with their diode
terminals exchanged, which are forward-biased at 1 V (60.5 fF and 59.9 fF). A cell without
wells, a missing, a garbled and a non-.mag layout, and a well on no labelled net are tested as
well. Only the top cell's labels name nets, and wells must be Manhattan.

5.1 Well junctions of a schematic
---------------------------------

Until the pump is drawn, its testbenches run on the schematic netlist, which holds no well
junction either. ``checks/schematic_wells.tcl`` (tclsh) writes the include that adds them. It
walks the instance hierarchy from the top cell, descends into every subcircuit of the project,
and stops at each instance of a primitive, that is a cell with a well include
``netlist/wells/CELL.spice`` (section 5). A combined cell such as lv_delay_nor counts as one
primitive, and its children are not visited. For each primitive instance the include holds one
instance of ``CELL_wells`` on the nets to which the primitive's own pins of the same names (MID,
ISO, W, VDD) are tied, with SUB on the ground port of the top cell. The ``CELL_wells``
subcircuits are copied into the include, so a testbench loads this one file for the wells of the
pump and the diode models (``.lib cornerDIO.lib dio_tt`` or its corner).

``make schematics`` writes the committed include ``netlist/pulse_pump_wells.spice`` of the pump
with the pump's netlist, for the testbench instance ``xdut en vout vdd 0 pulse_pump``, and
``make check`` compares it with a fresh one. The command line is given below.

.. code-block:: text

   tclsh checks/schematic_wells.tcl -ground VSS -instance "xdut en vout vdd 0 pulse_pump" \
       netlist/pulse_pump.spice pulse_pump netlist/wells netlist/pulse_pump_wells.spice

The options are listed below.

============== ==================================================================================
Option         Meaning
============== ==================================================================================
-ground PORT   port of the top cell that takes every SUB terminal (default VSS)
-instance LINE the testbench's instance line of the top cell (default ``xdut`` on the top cell's
               own port names)
-toplevel      the top cell is the netlist's own top level rather than a ``.subckt``
============== ==================================================================================

Net names
~~~~~~~~~

The testbench instantiates the top cell once. ngspice names an inner node by the instance path
and the net, joined by dots and in lower case, so the net m1 of stage instance xs1 in ``xdut`` is
``xdut.xs1.m1``. An element at the top level of the deck that names such a node connects to it.
In ``tests/cases/schematic_wells_names.sp`` a subcircuit instance and a resistor at the top level
load a resistor chain two levels and one level down by these names, and ngspice 45 gives the node
voltages of the hand calculation (0.5709 V and 0.8570 V, against 1.0 V and 1.5 V unloaded). The
include therefore consists of plain top-level instances and needs no wrapper subcircuit. A port
of the top cell is replaced by the testbench's net on that port, ``0`` and ``gnd`` stand for
ground, and a net named on ``.global`` keeps its name. With ``-toplevel`` the nets of the top
level keep their own names.

Each instance in the include is preceded by comments that give the instance path, the cell, the
net on each pin and the nets of each diode, as in the example below.

.. code-block:: text

   * xdut.xs2.xdrv  hv_switch_pair_w5_l0p6_f1
   *   pins    MID=xdut.xs2.m2 ISO=xdut.a1 SUB=0
   *   xiso isolbox on xdut.xs2.m2 xdut.a1 0
   xwells_xdut_xs2_xdrv xdut.xs2.m2 xdut.a1 0 hv_switch_pair_w5_l0p6_f1_wells

The netlist is read as ngspice reads an included file. Continuation lines, comments (``*``,
``$``, ``;``), case differences, ``.include`` (relative to the including file), ``.global``,
``.param`` and ``.control`` blocks are handled, and ``.lib FILE SECTION`` lines are passed over as
kit models. Parameters on an instance of a project subcircuit are passed over, because they cannot
change its connections. The script stops with a message and a non-zero exit, and leaves no
include, on any of the cases below:

- a missing, unreadable, binary or garbled netlist
- a ``.subckt`` without ``.ends``, or a continuation line with nothing to continue
- an include that is missing or includes itself
- a subcircuit defined twice with other contents, of which ngspice would silently use one
- an unknown subcircuit, or a kit device or other junction device outside every primitive
- a cell of devices alone that has no well include
- a port of ``CELL_wells`` that the primitive lacks, or a pin count that does not match
- a subcircuit that instantiates itself
- ``m=`` on any instance of a project subcircuit
- any parameter on a primitive instance, whose wells are sized for the drawn cell
- a ground port that the top cell lacks, or a testbench line of another cell or pin count
- a netlist with no primitive below the top cell

Checks
~~~~~~

``make check`` runs the script on a two-stage toy pump made of hv_switch_pair_w5_l0p6_f1,
hv_pmos_welltied_w4_l0p5_f1 and lv_delay_nor_n4_d1_l0p5_c0 (``tests/cases/schematic_wells_toy.spice``)
and compares the include, instance by instance, with the nets that the test lists for each pin. One switch pair
of each stage has its isolation well on its own mid node, the other on a stage port that the two
stage instances tie to a supply and to an inner net of the pump. A copy with one isolation well
moved from the mid node to another net must move exactly the two diodes of that pair. The same
toy is written for the netlist's top level and with the default testbench line.

An ngspice AC analysis at tt, 27 C and 1 MHz compares the toy pump with its include against an
identical copy without it. Every floating inner net is held by a source, so the difference at a
measured net is the diodes on it alone. That difference is compared with the same well
subcircuit driven alone at the same bias, within 1%. The copy without wells must show the
devices' own capacitance at each measured net (5.2 fF, 3.2 fF and 15.1 fF), which proves that the
sources reach the inner nets. The figures of that run are given below.

==================== =========================================== =========== ===========
Net (at 1 V)         Diodes                                      Include fF  Alone fF
==================== =========================================== =========== ===========
xdut.xs2.nw          n-well of xs2.xmp (ddnwpsub)                11.389      11.389
xdut.xs1.m1          isolbox of xs1.xsgnd, ISO on MID            18.502      18.502
xdut.a1              isolbox n-well of xs2.xdrv, MID at 0 V      40.634      40.634
==================== =========================================== =========== ===========

The same run refuses three altered includes: the n-well diode written twice (22.78 fF), moved to
the n-well of the other stage (0.00 fF), and the pair with MID and ISO exchanged (59.92 fF). Each
refusal of the list above has a case of its own in ``tests/cases``.

Not covered
~~~~~~~~~~~

The include holds the well junctions of the primitives as drawn alone. It does not hold the
wiring capacitance of the pump, the drain and source junctions of the devices, which the kit's
MOS models carry, or wells that the pump layout merges or shares across primitives. It serves the
schematic only. The extracted pump names its nets differently, and its benches take the include
that ``checks/well_junctions.tcl`` writes from the pump layout.

6. Faults
=========

Each fault is a patch in ``tests/faults`` that signoff applies to a copy of the project before it
rebuilds the layouts, and each must make a passing check fail in every run. The faults of the
primitives are listed below with the item that caught them in the run
``signoff run signoff/primitives.toml`` of 2026-12-23.

================ =============================================================== ======================================
Fault            Patch                                                           Caught by
================ =============================================================== ======================================
mn3_bulk_ground  MN3's bulk tie strapped to VSS in hv_switch_pair                LVS of hv_switch_pair_w10_l0p6_f2
metal_spacing    gap between the two Metal2 buses of the switches cut to 0.20 um DRC (M2.b, 0.21 um) of
                 (Mn.b is 0.21 um)                                               hv_pmos_welltied_w100_l0p5_f10
================ =============================================================== ======================================
