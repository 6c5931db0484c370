=========================================
Pulse pump: design review table
=========================================

1. Findings of the plan review
==============================

The design review of the pulse pump plan reported the findings below. Each row names the test
or run that covers the finding and its status. A finding whose test does not exist yet says so,
and its parts are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Finding
     - Test or run that covers it
     - Status
   * - 1. Stage wiring
     - The stage schematic (``xschem/pump_stage.sch``) holds C_k between O_(k-1) and A_k,
       S_VDD from VDD to A_k, S_CPL from A_k to O_k and S_GND from O_k to VSS, and the pump
       schematic chains five of them. The timing bench reads the two pairs that meet on O_k
       (nonoverlap_ns, release_order_ns) and the two that meet on A_k through C_k (handoff_ns,
       reclose_ns) at every corner (pump datasheet, section 7). Three pairs hold. The hand-off
       does not: S_VDD_k opens after S_CPL_(k-1) closes at every corner (section 6).
     - wiring drawn, hand-off missed on the schematic
   * - 2. Non-overlap fault against threshold skew
     - rise_chain_short takes the S_CPL command of every stage from r_k instead of b_k. The
       least non-overlap falls only from 6.83 ns to 6.35 ns at tt and from 3.98 ns to 3.63 ns at
       ff_hot (signoff sim runs of 2026-12-24 on a copy of the faulted netlist). S_GND opens
       within about 0.5 ns of its lv command, while MP2's gate takes several nanoseconds to fall
       from A_k under A_k less a threshold through the set pair, so the set, not the delay cell,
       sets the spacing. The fault is an entry of ``signoff/pulse_pump.toml`` against
       nonoverlap_corners_ns/schematic and stands in ``signoff/pending``.
     - not caught, in ``signoff/pending``
   * - 3. Probes and device voltages under layout faults
     - mn3_bulk_ground is caught by LVS in ``signoff run signoff/primitives.toml``. The stress
       command bench (``benches/stress.tcl``) reads every device and its nets from the netlist
       that signoff simulates, so a moved bulk shows as a new d-b pair, which ``make check`` tests
       on small netlists. Its stress half, mn3_bulk_ground_stress, is caught on the schematic by
       stress_ratio/schematic (1.272 at ss_cold, MN3 of stage 5 S_GND, d-b 4.20 V) in ``signoff
       run signoff/pulse_pump.toml`` of 2026-12-24. Probes of the layout are not built.
     - both halves caught on the schematic, layout probes open
   * - 4. Shorted stack mid node against the stress row
     - stack_midnode_ground (mid node of the stage 5 stack on VSS) is caught on the schematic by
       peak_ratio/schematic, and stack_midnode_short (mid node on VOUT) by stress_ratio/schematic,
       1.301 at ss_cold with MN2 of stage 5 blocking 4.29 V, in ``signoff run
       signoff/pulse_pump.toml`` of 2026-12-24.
     - both halves caught on the schematic
   * - 5. Wells absent from every simulation
     - ``checks/well_junctions.tcl`` writes the kit diodes of each cell's wells, and the
       primitives' bench carries them (primitives datasheet, sections 1.4 and 5). The pulse bench of
       the pump includes ``netlist/pulse_pump_wells.spice``, written by
       ``checks/schematic_wells.tcl`` with one set of diodes for each primitive instance on the nets
       its pins are tied to (primitives datasheet, section 5.1), in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24. The
       hold, standby and stress benches include the same diodes, and well_forward_v is at most
       0.141 V (fs, VDD 1.2 V) on the schematic, against its row of 0.3 V.
     - wells in every pump bench, well_forward_v met on the schematic
   * - 6. Rise time at ss_cold and the parasitic budget
     - Rows mp_ron_w4, mp_ron_w30 and mp_ron_w100 hold the hv PMOS to 222 kOhm·um plus 5% at
       ss_cold. The hand analysis estimated a rise of 101.0 ns at ss_cold with 60 um switches and
       2 pF (hand analysis datasheet). On the schematic, with MP1 at 60 um, MP2 at 100 um, C_k at
       2.6 pF and the wells of every instance, rise_ns/schematic is 97.8 ns at ss_cold and the peak
       3.337 in ``signoff run signoff/pulse_pump.toml --only spec`` of 2026-12-24, which meets both
       rows. The design target of 85 ns at ss_cold is not reached
       (section 4).
     - rows met on the schematic, target of 85 ns missed
   * - 7. Narrow MP2 against the rise row
     - mp2_narrow (MP2 of every stage 100 um to 12.5 um) is caught on the schematic by
       rise_ns/schematic, 342.4 ns at ss_cold and 112.5 ns at fs, in ``signoff run
       signoff/pulse_pump.toml`` of 2026-12-24. At the other corners the rise stays under 100 ns
       (87.2 ns at tt).
     - caught on the schematic
   * - 8. Elmore comparison
     - The hand analysis prints model (1) and a second figure with S_VDD_k, and ``make check``
       compares both, stage by stage, with the 63% time of a step simulation of the chain at tt
       built from the primitives' netlists (hand analysis datasheet, section 4). The simulation
       reads 3.14 times model (1) at stage 5 and 0.96 times at stage 1, not the 1.35 to 2.3 of
       the finding, because MP2 runs saturated with one VDD of drive and C_k holds A_k while
       S_VDD_k refills it. Five of the ten comparisons miss the band of 1/1.3 to 1.3 and are listed
       in ``tests/misses.txt``, with a sixth on a copy of the chain with resistor switches.
     - comparison built, five stage comparisons missed and listed
   * - 9. Thresholds used for the switch events
     - The timing and burst benches place one reference device of each switch size (S_GND's
       10 um NMOS, S_VDD's 60 um and S_CPL's 100 um PMOS) with VDD across it and read its
       threshold by ``.op`` before the transient of the same run. The thresholds read 0.634 V and
       0.628 V at tt, 0.717 V and 0.736 V at ss_cold and 0.546 V and 0.519 V at ff_hot for the
       NMOS and the PMOS, close to the figures of the finding. ``make check`` tests the event
       code on waveforms that its tests build, and every run compares the closing of S_CPL_5 with an
       ngspice ``meas`` of the same crossing (pump datasheet, section 7.1).
     - built, in every timing and burst run
   * - 10. Standby at the fast, hot crossing
     - The lv cells keep every NMOS at the least length and size, and set their delay with long,
       narrow PMOS and PMOS gate loads, because the kit's lv NMOS leaks more when drawn longer.
       At ff, 27 C and VDD 1.2 V the pump drew 67.4 nW, about 28 nW of it through the oxide of
       loads on nodes low at rest; the release delays now load only nodes high at rest (pump
       datasheet, section 5). Rows lv_leak_* hold each combined delay and NOR cell
       to 2 nA at 27 C, and the worst is 0.86 nA (lv_delay_nor_n6_d4_l2_c1p5 at ff) in ``signoff
       run signoff/primitives.toml`` of 2026-12-26. At ff and 85 C the same cells draw 2.2 nA to 6.4 nA (primitives datasheet,
       section 4.5), so fifteen of the smallest would take 35 nA of the 62 nA. The crossing run
       of the pump is not built.
     - lv cells closed at 27 C, crossing open
   * - 11. CI time
     - The pulse, timing and stress benches start from the supply ramp at every corner and
       sample, and take no operating point (section 7); the hold, standby, energy and burst
       benches start from the operating point with EN low. One run costs about the seconds
       below on this machine, each with close to one core: pulse and timing from scratch copies
       of their decks run 7 to 10 at a time on 8 cores, stress from a ``signoff sim
       --schematic`` run beside two others, all of 2026-12-25 with the ramps of the benches as
       they stand; hold and power_up from the table of commit 9f06ac1, whose benches are
       unchanged, read while the machine carried 13 to 30 jobs on 8 cores; standby from the file
       times of the signoff run of 2026-12-26 on commit 171591a, at 24 jobs on 8 cores.

       ============ ============================= ==========================
       Bench        Seconds per run               Runs in a whole CI run
       ============ ============================= ==========================
       pulse        73 (tt) to 98 (ss_cold)       5, and 20 under faults
       timing       136 (tt)                      45, and 5 under faults
       stress 1.2 V 230 (tt)                      5, and 10 under faults
       hold         34 to 135                     10
       standby      35 to 187                     10
       power_up     311 to 461                    10, and 2 of 100 us
       ============ ============================= ==========================

       The clean-clone CI run of commit ead56ef on 2026-12-25 (``.ci/run`` with CI set and HOME
       empty, signoff at 24 jobs on 8 cores) passed in 3101 s, with 2251 s for the specification
       and 766 s for the faults, and took 22940 s of user CPU. The clean-clone CI run of commit
       732a1a7, whose benches started from the operating point at tt, ff_hot and fs and over the
       samples, took 2961 s and 21424 s of user CPU. The 45 timing runs cost most, about 100
       minutes of one core; with the 2 us ramp of commit 12cf086 they cost about 130. The user
       CPU of the run of ead56ef makes about 190 minutes on 2 cores, over the target of 60. No
       run was pinned to two cores, which stands in ``signoff/pending``.
     - open, start from rest not built, 2-core target missed by estimate
   * - 12. Gate drive of MP2 across one VDD
     - MP2's gate is set to the driver's low rail O_(k-2) and held there once O_(k-1) has risen
       (pump datasheet, section 2.2). mp2_driver_one_vdd, which moves the low rail to O_(k-1), is
       caught by peak_ratio/schematic, 2.62 at ss_cold, in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24.
     - caught on the schematic
   * - 16. Isolation wells on the chain nodes
     - Every switch pair of the stage ties ISO to its own MID. The hold device of MP2's gate has
       its MID on the low rail O_(k-2), so its isolation box (w = 2 um) lies on O_1 to O_3. The
       fault iso_on_top, which ties every pair's ISO to A_k, lowers the peak to 3.112 at ss_cold and
       lifts the rise to 106.0 ns at ss_cold in ``signoff run signoff/pulse_pump.toml`` of
       2026-12-24, but its row is peak_ratio/schematic, which it does not fail. It stands in
       ``signoff/pending``.
     - design follows the finding, fault not caught
   * - 17. Commands from the lv domain at ss_cold
     - Not met. The set path of MP2's gate is a switch pair whose lower device takes the lv
       command (one VDD) and whose upper device takes A_k, which is also one VDD at that moment. It
       takes about 13 ns to pull the gate under A_k less a threshold at ss_cold. Three attempts to
       give it more drive are listed in section 4 (a set gate on A_(k+2), a doubled set pair, a
       MIM kick from the lv command), and none moved the rise by more than 1 ns, because the step
       itself, with one VDD on MP2, sets the rise at ss_cold.
     - open, rows met without it

2. Cases of the second review
=============================

A second reading of the plan and the specification gave the cases below. Each is held as project
rows in ``signoff/pulse_pump.toml``, pending until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Case
     - How the project holds it
     - Status
   * - 1. A short Enable pulse, or a short gap, breaks the switching order
     - The open-loop command of stage 5, EN OR EN delayed by four slots, drops between the end of
       a 40 ns pulse and 68 ns while stages 4 and 3 are lifted. The sequencer must therefore latch
       Enable, accepting a fall only after stage 1 has switched and a rise only after stage 5 has
       released and recharged. The schematic latches Enable and takes a fall only once q_1 has
       risen (pump datasheet, section 3). The burst bench sweeps a 5 ns pulse, a 5 ns gap and a
       train of three 40 ns pulses from rest into burst_order_faults. The pulse and the train
       each give one sequence and the gap two: the later pulses of the train rise and fall while
       the first sequence runs and are ignored (pump datasheet, section 8). The only faults
       counted are the hand-off overlaps of every sequence, three at ff_hot and sf and four
       elsewhere (section 6), so the row is missed on the schematic.
     - latch works, row missed through the hand-off
   * - 2. No row checks that the pump returns to rest and can pulse again
     - The repeat bench runs two pulses of 50 us at 10 kHz. The output 1 ns before the second
       rise and the second peak are held by repeat_rest_mv (at most 40 mV) and repeat_peak_ratio
       (at least 3.0) at every corner (pump datasheet, section 8).
     - met on the schematic
   * - 3. A pump that fails to pump at VDD 1.2 V passes every row
     - Rows peak_ratio_1v2 (from the stress run) and the four timing orders at VDD 1.2 V, at
       every corner. peak_ratio_1v2 is at least 3.337 (ff_hot) on the schematic in ``signoff run
       signoff/pulse_pump.toml`` of 2026-12-24, in the same runs that give stress_ratio. Three of
       the timing orders hold at 1.2 V, and the hand-off is missed there as at 0.8 V.
     - peak and three orders met, hand-off missed

3. Faults
=========

The faults of the plan are listed below with the run that catches each. A fault that is not built
yet is held in ``signoff/pending`` under ``unbuilt:fault:``.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Run that catches it
     - Status
   * - mn3_bulk_ground
     - LVS of hv_switch_pair in ``signoff run signoff/primitives.toml`` (run of 2026-12-23). The
       stress half, mn3_bulk_ground_stress, by stress_ratio/schematic, 1.272 at ss_cold, in
       ``signoff run signoff/pulse_pump.toml`` of 2026-12-24
     - both halves caught
   * - metal_spacing
     - DRC (M2.b) in ``signoff run signoff/primitives.toml`` (run of 2026-12-23). The patch cuts
       the gap between the two Metal2 buses of the switches from 0.30 um to 0.20 um.
     - caught in every run
   * - mp2_narrow
     - rise_ns/schematic, 342.4 ns at ss_cold, in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24
     - caught on the schematic
   * - stack_midnode_ground
     - peak_ratio/schematic, 1.92 at ss_cold, in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24
     - caught on the schematic
   * - mp2_driver_one_vdd
     - peak_ratio/schematic, 2.62 at ss_cold, in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24
     - caught on the schematic
   * - iso_on_top
     - None. The peak falls to 3.112 at ss_cold, above 3.0.
     - not caught, in ``signoff/pending``
   * - stack_midnode_short
     - stress_ratio/schematic, 1.301 at ss_cold, in ``signoff run signoff/pulse_pump.toml`` of
       2026-12-24
     - caught on the schematic
   * - rise_chain_short
     - None. nonoverlap_corners_ns/schematic stays at 3.63 ns or more (ff_hot) with the delay cell
       removed, against 3.98 ns with it (finding 2).
     - not caught, in ``signoff/pending``
   * - guard_ring_removed
     - None yet. It needs the guard-ring check of the pump layout.
     - not built

4. Schematic study of the peak and the rise
===========================================

The stage and its drivers were sized with ngspice runs of draft netlists outside the repository
on 2026-12-24, built from the primitives' schematics with the well-junction include of each draft,
EN rising 1 us into the run (2 us for the last three rows), and the lv timing of the pump
datasheet, section 3. Each attempt and its figures are listed below, at ss_cold unless the row
says otherwise. The row "MP2 100 um, C_k 2.6 pF" is the design that was drawn, with its MP2
pull-up widened from 1.0 um to 1.1 um, the least finger of the primitive. Its figures in the
signoff run are in the pump datasheet, section 4. The reset path and the wider S_GND added for
the fall of Enable (section 5) moved them from 3.500 and 94.3 ns to 3.337 and 97.8 ns at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Attempt
     - Peak / VDD
     - Rise (ns)
     - Kept
   * - MP1 and MP2 two 30 um cells each, C_k 2.1 pF, MP2 pull-up 4 um, set pair 10 um, no wells
       (tt)
     - 3.66
     - 58.9
     - no
   * - the same with the wells of every instance (tt; ss_cold did not pump, the set pair could not
       pull MP2's gate under its pull-up)
     - 3.08
     - 60.6
     - no
   * - one 60 um cell each for MP1 and MP2, MP2 pull-up 1 um by 2 um, set pair 20 um
     - 3.29
     - 104.1
     - yes
   * - S_VDD of stage 1 kept closed through its whole step
     - 3.37
     - 106.5
     - yes
   * - set pair doubled
     - 3.21
     - 113.2
     - no
   * - MP2 pull-up 4 um
     - 2.86
     - 122.9
     - no
   * - MP1 pull-up 1 um by 2 um (MP1's gate falls behind A_k and MP1 conducts back)
     - 1.04
     - none
     - no
   * - settling delays of stages 5 to 2 shortened to 3.7, 7.4, 13.6 and 13.6 ns
     - 3.31
     - 99.4
     - yes
   * - upper set device of stages 1 and 2 on A_(k+2), two VDD at its event
     - 3.27
     - 113.2
     - no
   * - settling delays of two lv_delay_n4_d1_l0p5_c0 cells in every stage
     - 2.92
     - 114.4
     - no
   * - 250 fF MIM kick from the lv command onto MP2's gate in stages 1 and 2
     - 3.37
     - 98.8
     - no
   * - MP2 100 um
     - 3.14
     - 94.4
     - yes
   * - MP2 100 um, C_k 2.6 pF (4 by 5 units)
     - 3.48
     - 92.8
     - yes
   * - MP2 80 um, C_k 2.6 pF
     - 3.52
     - 95.6
     - no

The design target on the schematic was a peak of at least 3.3 and a rise of at most 85 ns at
ss_cold. The peak target is met (3.337). The rise target is not (97.8 ns). At ss_cold MP2 of the
switching stage has at most one VDD of drive during its own step, the step of stage 1 alone takes
about 40 ns to 90% of the peak, and the gate of MP2 takes about 13 ns to turn on (finding 17).
The 2.6 pF capacitors cost area. The capacitors alone take about 9900 um2 of MIM for five stages,
so the stretch row area_um2 (at most 10000 um2) will not be met by the layout.

S_VDD of every stage takes its precharge from VDD. A precharge ladder for stage 5 was not drawn,
because at VDD 1.2 V the draft reached 4.29 V at tt, so S_VDD of stage 5 blocks about 3.1 V, under
its 3.3 V rating. The stress bench will hold that at every corner.

5. Schematic study of the fall
==============================

The fall of Enable was first simulated with the stress bench. Stage 5 then took the latched
Enable directly and released with stage 1, which was corrected so that r_5 follows f_5 alone.
With the order right, MP2's gate was reset only through its 1.1 um by 2 um pull-up, which was
sized for the set at ss_cold and is far too slow for the reset. S_GND of stage 1 closed while
S_CPL was still closed, so the pump did not return to rest, and the stress bench stopped on the
fall at every corner.

The reset path and the falling sequence of the pump datasheet, sections 2.2 and 3, were found
with ``signoff sim --schematic`` runs on 2026-12-24 of a scratch copy of the pulse testbench, EN
falling 500 ns after its rise and the run ending 1.5 us later, at tt, ss_cold and ff_hot and at
VDD 0.8 V and 1.2 V. The scratch deck is not kept. The attempts are listed below in order.

.. list-table::
   :header-rows: 1
   :widths: 48 40 12

   * - Attempt
     - Result
     - Kept
   * - reset PMOS of 4 um from A_k to G2, its gate X pulled to LO by a 5 um pair while S_CPL is
       open and S_GND not yet closed, S_GND closing 13 ns after S_CPL opens
     - G2 rose 0.07 V in the 10 ns before S_GND closed (tt, 0.8 V), because the pair's mid node
       and its isolation well load G2. S_GND closed with S_CPL still closed.
     - no
   * - reset PMOS of 30 um, S_GND closing one lv_delay_n6_d4_l2_c1p5 after S_CPL opens
     - ss_cold at 0.8 V: stages 3 to 5 did not release (O_3 at 0.72 V and VOUT at 1.1 V at the
       end). A_3 sat below VDD once the stage below had released, and the reset PMOS had no
       drive.
     - no
   * - S_VDD closed last, after S_GND, the next stage starting 12 ns later
     - ff_hot at 0.8 V: stage 4 started with O_3 still at 0.37 V and its G2 was pulled 0.18 V
       below VSS, where ngspice stopped
     - no
   * - the same with the next stage starting two lv_delay_n6_d4_l2_c1p5 later
     - tt and ff_hot released at both supplies. ss_cold stopped: A_3 fell to 0.48 V with only the
       charge of C_3 on it, and G2 followed it 0.34 V below VSS.
     - no
   * - S_VDD closed first, the pull-down of MP1's gate widened from 5 um to 20 um
     - peak at ss_cold and 0.8 V fell from 2.61 V to 2.12 V, because the wider pair loads G1
       on the rise
     - no
   * - S_VDD closed first, pull-down of MP1's gate at 5 um, reset pair from X to LO
     - ss_cold at 0.8 V: O_3 stayed at 0.79 V. The reset pair ended on LO (O_1, still at
       0.15 V), where its lv gate had no drive, so X stayed at A_3.
     - no
   * - reset pair stacked like S_GND, from X to VSS with MN3 on the tap
     - five of six released. ss_cold at 0.8 V stopped when stage 5 started with O_4 still at
       0.33 V, because the 5 um S_GND settles the stack above it with a time constant of about
       77 ns.
     - yes
   * - S_GND widened to 10 um and the next stage starting three lv_delay_n6_d4_l2_c1p5 after
       S_GND closes
     - all six released to rest, the peak at VDD 0.8 V 2.67 V at ss_cold, 2.72 V at tt and 2.63 V
       at ff_hot. ff_hot at 1.2 V stopped in the 10 ns supply ramp, and ran through with the 1 us
       ramp that the stress bench uses.
     - yes

ngspice's default trapezoidal integration stopped on the floating mid nodes of the switch pairs
during the fall in most of these runs (time step too small). Gear integration with reltol 1e-4
ran through every case, so the stress bench uses it. The enable latch was then changed to take a
fall only once q_1 has risen (pump datasheet, section 3), because the release delays of a stage
rise about 180 ns after the stage switches, and a fall taken earlier would release the stage
above it at once. The burst bench that will test this is not built.

6. Schematic study of the hand-off
==================================

The timing bench found that S_VDD_k opens after S_CPL_(k-1) has closed, in stages 2 to 5 at
every corner and at both supplies (pump datasheet, section 7). At ss_cold and VDD 0.8 V the hv
PMOS threshold reads 0.736 V. MP1's gate G1 is pulled up by XPU1, whose source is A_k, at VDD
then, and whose gate is G2, at LO, which is VSS until stage k-2 has stepped. XPU1 therefore has
64 mV of drive, and G1 stays at VSS until stage k-1 lifts A_k, so S_VDD_k opens only after
S_CPL_(k-1) has closed, however long the hand-off delay. At tt, ff_hot and VDD 1.2 V XPU1 has the
drive, and S_VDD_k opens 1.5 ns to 5 ns late, because the lv hand-off runs ahead of the hv
switches. Stage k-1 then lifts A_k while S_VDD_k is still closed, and part of C_k's charge
returns to VDD. The peak and rise rows hold with that loss.

A fix needs more than one VDD to pull G1 up at the hand-off, or a kick that fires only once
S_CPL_k has closed and that does not load G1 as it follows A_k upwards. The attempts below were
run with ``signoff sim --schematic`` of the timing bench (Enable high for 500 ns) on scratch
copies of the pump netlist on 2026-12-24, at tt, ss_cold and ff_hot, each at VDD 0.8 V and 1.2 V.
The capacitors were ideal. None was kept, and the scratch netlists are not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 48 12

   * - Attempt
     - Result
     - Kept
   * - the design as drawn
     - handoff_ns -5.23 ns at tt, -12.71 ns at ss_cold, -3.63 ns at ff_hot, and -1.53 ns to
       -1.59 ns at VDD 1.2 V
     - yes
   * - 400 fF (and 250 fF) from an lv_nor2_d4 inverter of cvdd_k onto G1, a kick as S_VDD's
       command falls
     - handoff_ns 7.43 ns to 7.45 ns at tt. At ss_cold G1 lagged A_k as the stage below stepped, S_CPL of
       stages 2 to 5 opened and closed again during the rise, and S_CPL_1 did not release. At
       VDD 1.2 V ngspice stopped 4 ns into the rise at every corner, because the kick came
       before S_CPL_5 had closed and A_5 fell to 0.92 V.
     - no
   * - the 250 fF kick, XPU1 four times wider (4 by 4 um) and XPD1 of 20 um
     - ngspice stopped at tt and ff_hot at both supplies, and S_CPL_1 did not release at
       ss_cold
     - no
   * - XPU1 four times wider and XPD1 of 20 um, no kick
     - handoff_ns -1.83 ns at tt, -1.26 ns at ff_hot, -0.47 ns to -0.53 ns at VDD 1.2 V. At
       ss_cold S_CPL_1 did not release, because XPD1 lost to the wider XPU1 on the fall.
     - no
   * - 250 fF from O_k onto G1, and cvdd_k taken from r_k, so that the step arriving at O_k
       opens S_VDD_k
     - handoff_ns 0.10 ns at ff_hot, -0.06 ns at ss_cold and -0.18 ns at tt at VDD 1.2 V.
       S_VDD_k now opens as its own step starts, so C_k is not refilled. At tt and 0.8 V the
       peak fell from 3.37 to 3.16, and A_1 sagged to 0.59 V, under S_CPL_1's threshold, before
       EN fell, so S_CPL_1 read as open through the fall. ss_cold at 0.8 V did the same, and
       ff_hot at 1.2 V stopped.
     - no

The last attempt, a hand-off that waits for the step to reach the stage output, comes closest
on the hand-off and costs the refill of C_k. A kick that fires at the end of the settling and a
G1 pull-up from a node two VDD above VSS (A_(k+1) once stage k has stepped, which stage 5 lacks)
were not tried. handoff_ns and handoff_1v2_ns stand missed in
``signoff/pending`` with the figures of the design as drawn. The burst bench counts the same
overlaps, and burst_order_faults stands missed with them.

7. Start from rest and power-up
===============================

The Enable latch was reset only once q_1 had risen, so with EN low its rest state was held by
memory, not by level, and a supply ramp could wake it set. The gate XBUSY now makes the latch
busy only while r_5 is high and q_1 is low, and a low EN holds it in reset at every other time
(pump datasheet, section 3). With EN low the only consistent logic state is then the rest state:
a set latch would raise every r_k, hence q_1, hence reset. The timing, burst and order rows are
those of the latch before, because the busy span covers every case in which a fall of EN was
held back.

The benches were to start from ngspice's operating point with EN low. The attempts below were run
on the pump schematic with ``signoff sim --schematic`` on 2026-12-24 and in scratch decks of the
same run folders, which are not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 48 12

   * - Attempt
     - Result
     - Kept
   * - ``op`` with the benches' options (gear, reltol 1e-4, gmin 1e-15): Newton, gmin stepping,
       source stepping, then ngspice's transient op
     - fails at every corner but ff_hot, each failure taking 3 to 5 minutes in the transient op
     - no
   * - the same with reltol 1e-3
     - source stepping converges at tt, ff_hot and fs in about 4 s, also over every mismatch
       sample tried, and fails at ss_cold and sf. A DC sweep of VDD from zero at ss_cold stops
       near 70 mV, where the stepped supply meets a fold of the sequencer's solution. Source
       stepping fails in the same way without the wells, without the stages, and with the
       latch replaced by a plain gate.
     - yes, where it converges
   * - nodesets at ss_cold on the 124 nets of the top cell, set from the tt solution
     - Newton fails from them. Nodesets on all 496 nodes, cell internals included, converge in
       one Newton run in 4 s, but those nets carry no label in a layout
     - no
   * - the transient op alone (3 us from zero with the supply at VDD, 10 ns, 2 ns or 1 ns steps)
     - reaches rest at ss_cold and sf in some decks and stops in others (time step too small in
       the first steps). It stops at fs in every try, and at ff_hot at reltol 1e-4 and 3e-4.
       After a failed source stepping it starts from an unusable state and stops at sf
     - no
   * - the transient op with its own 1 us supply ramp, or with ``.ic`` on the labelled nets
     - stops at ss_cold and sf at VDD 1.2 V (ramp, 10 ns steps), and at ff_hot and fs (``.ic``).
       The hold and standby benches, whose transient holds no release, run from the ramped
       transient op at every corner, standby in steps of at most 1 ns, which carry it through
       ss_cold and sf at VDD 1.2 V
     - hold and standby only
   * - a trial op first (source stepping and a 2 ps transient op), the run from the operating
       point where the trial ends at rest (A_5 above 0.9 VDD), from the former supply ramp
       elsewhere; pulse, timing and stress benches of commit 732a1a7, in its clean-clone CI run
       of 2026-12-25
     - at the good netlist the trial ends at rest at tt, ff_hot, fs and over the 40 mismatch
       samples, and ngspice stops at no corner. Under four faults of the specification
       (stack_midnode_short, mn3_bulk_ground_stress, rise_chain_short, iso_on_top) source
       stepping fails and the 2 ps transient op stops with an ngspice error at 1 to 5 corners
       each, which voids the run, and the ramp after it takes its supply from the failed op. The
       faults check of that run failed on them (3 of 7 passed)
     - no
   * - power-on reset on r_5, release holds gated by r_(k+1) (rows enlow_*)
     - no S_CPL closes with EN low at any corner or sample; VOUT still floats to 103 mV inside
       the ramp
     - yes

A start that takes an operating point can stop with an error wherever Newton, source stepping
and the transient op all fail, and a faulted netlist is the case where that is most likely, so
the pulse, timing and stress benches take none. Each starts from zero with the supply ramped
(uic) and EN low, and the power-on reset holds the sequencer in reset through the ramp. Each ramps
over 1 us and raises EN at 3 us, 1.61 us after the latest wake of the power-up bench (0.394 us
after the ramp at ss_cold, section 3 of the pump datasheet). The pulse bench prints how far A_5
lies from VDD and VOUT from zero when EN rises: within 0.003 mV at every corner. The timing bench
ramped over 2 us and raised EN at 4 us before the latch change, since with a 1 us ramp ngspice
then stopped in the wake of 1 of the 40 mismatch samples. With the latch as it is, ``signoff sim
--schematic`` of 2026-12-25 ran the 1 us ramp through the 40 samples and the five corners, and
scratch copies of the rise_chain_short decks ran it at the five corners. Its figures lie within 0.01 ns of the 2 us ramp's
(least non-overlap over the samples 6.639 ns against 6.644 ns, at ff_hot 3.961 ns against
3.962 ns), and a run at tt costs 136 s against 176 s. It keeps reltol 1e-4: the runs that started
from rest needed 1e-3, which moved the non-overlap (pump datasheet, section 7). The hold,
standby, energy and burst benches keep ngspice's operating point, found by source stepping or
by the transient op; no fault of the specification runs them, and under a fault they could stop
in the same way.

The start from rest is therefore not built: the operating point is not found at ss_cold and sf
on the good netlist, and under faults it stops ngspice. That stands in ``signoff/pending``. The
comparison of the two starts (``analysis/start_compare.tcl`` on ``analysis/start_ramp.csv`` and
``analysis/start_rest.csv``) stays in ``make check`` as the record of the rest-started runs.

8. Stage layout and the margin after extraction
===============================================

The stage was drawn by a generator that places the primitives of the stage description in rows
under C_k and routes every pin on Metal3 to Metal4 tracks in channels beside the rows (pump
datasheet, section 11). The pump was then run on five extracted stages at ss_cold, ff_hot and
the crossing ss_cold_bcs. The extracted wiring proved to cost the peak and the rise far more than
the budget of about 40 fF per chain node allowed, and the generator was reworked three times.
The first two versions below were runs of 2026-12-25 on versions of the generator that were not
committed; the third is the committed layout of commit a27b321 (``make extracted-pump``).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Layout
     - Wiring and chain nodes
     - Pulse bench on extracted stages
   * - rows in the order of the description, every net of a row in a channel of its own, every
       multi-channel net on a spine in the left margin
     - 327 fF; A 109, O 57, OPREV 84, G2 65 fF
     - ss_cold 2.768 and 126.8 ns, ff_hot 3.023, crossing 2.058. Miss
   * - PMOS in one row with their wells 1 um apart, nets that stay in one device without a
       track, the chain nets' spines and tracks nearest the devices
     - 274 fF; A 89, O 39, OPREV 77, G2 50 fF
     - ss_cold 3.122 and 106.2 ns, ff_hot 3.153, crossing 2.860. Miss
   * - floorplan with the G1 and G2 pairs under the PMOS, each pin running toward the rows of
       its net, lines placed clear of each other, C_k where least track length runs under it
     - 259 fF; A 93, O 43, OPREV 82, G2 39 fF
     - ss_cold 3.222 and 103.6 ns, ff_hot 3.249, crossing 3.045. rise_ns misses by 3.6 ns

With the committed layout and the sequencer of commit 171591a, rise_ns misses its 100 ns at
ss_cold by 3.3 ns (schematic 96.6 ns), and the peak at the crossing keeps 1.2% over 3.0
(schematic 3.110), under the 3% that this review asks for. ff_hot meets both rows. Leaving out the stage's wiring on one net group at a
time (``make extracted-sensitivity``) ranks what it costs: the chain nets O, OPREV and LO give
back 10.5 ns of rise and 0.136 of peak, the commands and taps 3.9 ns and 0.100, A 3.9 ns and
0.090, the gates 4.0 ns and 0.080, and the inner nets 2.6 ns and 0.050. The costliest single
net is OPREV (82 fF, of which 19 fF is the bottom plate of C_k on the substrate and most of the
rest the Metal4 tracks under the plate). Along the pump each O_k also carries OPREV of the next
stage and LO of the one after, 151 fF in all.

Redesign is left to the next issue. The layout-side levers that remain are the chain nets: the
feedthrough of OPREV and the edge track of O each run the whole stage width, and C_k covers part
of the channel between the middle and top rows. The circuit-side lever is the settling delay of
stage 1, whose step lifts the whole chain and slows most (tau_1 from 25.0 ns to 30.9 ns at
ss_cold).

Cases found while the generator was written:

- Redrawn primitives differ from their views. Case: the stage generator drew each primitive
  again in its own Magic session, and the checkpaint sections of the switch pairs then differed
  from ``layout/``, so the rebuilt check would fail. Fix: a primitive already in the folder is
  used as it is.
- A narrow MP2 leaves no room for its lines. Case: under the fault mp2_narrow MP2 is one finger
  of 12.5 um, and the generator found no clear Metal3 column for A in the top row, so ``make
  layout`` failed and the fault could not build. Fix: the generator shifts the top row and then
  spreads the PMOS until one placement routes; the good stage routes at the first try.
- A stage needs no xschem symbol to be drawn. Case: mp2_narrow builds the layout before the
  symbols, and reading the description against the symbols refused the new size. Fix: the
  layout reads the description with the schematic writer's reader, which takes each cell's pins
  from the primitive's own ports in place of a symbol.
