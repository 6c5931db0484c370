=======================================
pumpcells primitives: hv switches
=======================================

1. Design
=========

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

2. Ports
========

The ports of hv_switch_pair are listed below.

====== ========= ==============================================================
Port   Layer     Function
====== ========= ==============================================================
TOP    Metal2    drain of MN3, the node that the stack blocks (O_k)
MID    Metal2    drain of MN2, source and bulk of MN3
BOT    Metal2    source of MN2 (VSS in the pump)
G2     Metal1    gate of MN2
G3     Metal1    gate of MN3 (a tap of a lower pumped node in the pump)
ISO    Metal1    isolation n-well and nBuLay (A_k in the pump)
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

3. Parameters and sizes
=======================

Each primitive takes a dict with the keys w (total width, um), l (drawn length, um) and nf
(fingers). A length below the rated one (0.60 um for sg13_hv_nmos, 0.50 um for sg13_hv_pmos,
SG13G2 Process Specification sections 2.1 to 2.6), a value off the 0.005 um grid, a finger under
1.0 um, a missing, unknown or garbled key, and any kit but ihp-sg13g2 are refused with a message
that names the parameter. The tie lies on one side of the fingers only, so a device whose farthest
diffusion would lie more than 20 um from it (LU.a, LU.b) is refused as well. That allows 21
fingers of the PMOS at 0.5 um and 19 of the pair at 0.6 um. The cell name carries the size, for example
``hv_pmos_welltied_w30_l0p5_f3``.

The sizes under test are given below, with the layout area that signoff measured in the run of
section 4.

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

4. Characterisation
===================

The bench ``benches/switch_char.sp`` runs on the extracted cells at every corner of the
primitives' limits. On-resistance is taken at VDD 0.8 V of gate drive (PMOS gate at VSS with its
source at VDD, pair gates at VDD) and 50 mV across the switch. Off current is taken with VDD
across the switch and the gates off, and the pair's MN3 gate at VDD. Every figure below comes from
the run ``signoff run signoff/primitives.toml`` of 2026-12-23, which ended SIGNOFF PASS.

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
pair w2      0.019   0.0057  0.079   0.010   0.038
pair w5      0.031   0.0095  0.126   0.017   0.062
pair w10     0.062   0.019   0.253   0.033   0.124
============ ======= ======= ======= ======= =======

The pair blocks 3.3 V on TOP with MN2's gate at VSS, MN3's gate on a 2.0 V tap and ISO at 3.3 V.
MID then settles at 0.56 (ss_cold) to 0.60 (the other corners) of the blocked voltage, so MN2 sees
at most 2.0 V and MN3 at most 1.45 V across drain and source, 0.60 of the 3.3 V rating.
The widest pair draws 20 pA from TOP at ff_hot and under 0.4 pA at every corner at 27 C.

5. Rows
=======

The rows of ``signoff/primitives.toml`` are given below. Each holds at every corner on the
extracted netlist.

==================== ================================== ================= ====================
Row                  Figure                             Limit             Worst, where
==================== ================================== ================= ====================
mp_ron_w4            switch.ron_mp_w4_ohm_um            at most 233000    218527, ss_cold
mp_ron_w30           switch.ron_mp_w30_ohm_um           at most 233000    221901, ss_cold
mp_ron_w100          switch.ron_mp_w100_ohm_um          at most 233000    221901, ss_cold
mn_leak_w10          switch.leak_mn_w10_pa (27 C)       at most 10 pA     0.253, ff
pair_block_share_w2  switch.block_mid_w2_ratio          0.25 to 0.75      0.603, ff_hot
pair_block_share_w5  switch.block_mid_w5_ratio          0.25 to 0.75      0.603, ff_hot
pair_block_share_w10 switch.block_mid_w10_ratio         0.25 to 0.75      0.603, ff_hot
==================== ================================== ================= ====================

The rise-time budget of the pump assumes 222 kOhm·um for the hv PMOS at ss_cold and 0.8 V of
gate drive. The three PMOS rows allow 5% above that for the layout, and the widest cell meets them
with 4.8% to spare. The leakage row gives each of the five S_GND stacks a fifth of the 50 pA hold
target. The share rows hold each device of a blocking pair to between a quarter and three quarters
of the blocked voltage.

6. Checks
=========

On-resistance is checked against a second simulation. ``make check`` compares
``ron_mp_w4_ohm`` at tt (18751 ohm) with V/I of an operating point of one bare sg13_hv_pmos
of the same size at the same bias (``tests/cases/ron_op.sp``, 18750.7 ohm), and fails outside
5%. The fault mn3_bulk_ground straps MN3's bulk tie to VSS in the layout script, and signoff's LVS
catches it in every run.

Not covered yet: well junctions (n-well to substrate and the isolation box) are not in these
figures, because Magic's extraction gives the wells no junction. They enter with the
well-junction include.

7. Guard ring
=============

7.1 Design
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

7.2 Ports
---------

The port of guard_ring is listed below.

====== ========= ==============================================================
Port   Layer     Function
====== ========= ==============================================================
VSS    Metal1    p ring, substrate tie
VDD    Metal1    n ring, n-well and its tie
====== ========= ==============================================================

7.3 Parameters and least box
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

7.4 Sizes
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
