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
     - Partly: the stage schematic (``xschem/pump_stage.sch``) holds C_k between O_(k-1) and A_k,
       S_VDD from VDD to A_k, S_CPL from A_k to O_k and S_GND from O_k to VSS, and the pump
       schematic chains five of them. The pulse bench pumps in order at every corner in
       ``signoff run signoff/pulse_pump.toml`` of 2026-12-24 (pump datasheet, section 4). The timing bench (handoff_ns, reclose_ns) is not built.
     - schematic drawn, timing bench open
   * - 2. Non-overlap fault against threshold skew
     - None yet. rise_chain_short is applied in the schematic study before its entry is written.
     - open, timing bench not built
   * - 3. Probes and device voltages under layout faults
     - Partly: mn3_bulk_ground is caught by LVS in ``signoff run signoff/primitives.toml``. The
       stress command bench (``benches/stress.tcl``) reads every device and its nets from the
       netlist that signoff simulates, so a moved bulk shows as a new d-b pair, which ``make
       check`` tests on small netlists. On the pump it gives no figure yet, because the fall of
       Enable does not simulate (pump datasheet, section 6), so the stress half of the fault has a
       patch and no entry.
     - lvs half closed, stress bench built, stress half open
   * - 4. Shorted stack mid node against the stress row
     - Partly: stack_midnode_ground (mid node of the stage 5 stack on VSS) is caught on the
       schematic by peak_ratio/schematic in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24. stack_midnode_short needs the stress bench.
     - ground half caught, short half open
   * - 5. Wells absent from every simulation
     - ``checks/well_junctions.tcl`` writes the kit diodes of each cell's wells, and the
       primitives' bench carries them (primitives datasheet, sections 1.4 and 5). The pulse bench of
       the pump includes ``netlist/pulse_pump_wells.spice``, written by
       ``checks/schematic_wells.tcl`` with one set of diodes for each primitive instance on the nets
       its pins are tied to (primitives datasheet, section 5.1), in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24. well_forward_v needs the
       stress bench.
     - wells in the pulse bench, well_forward_v open
   * - 6. Rise time at ss_cold and the parasitic budget
     - Rows mp_ron_w4, mp_ron_w30 and mp_ron_w100 hold the hv PMOS to 222 kOhm·um plus 5% at
       ss_cold. The hand analysis estimated a rise of 101.0 ns at ss_cold with 60 um switches and
       2 pF (hand analysis datasheet). On the schematic, with MP1 at 60 um, MP2 at 100 um, C_k at
       2.6 pF and the wells of every instance, rise_ns/schematic is 94.3 ns at ss_cold and the peak
       3.500 in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24, which meets both rows. The design target of 85 ns at ss_cold is not reached
       (section 4).
     - rows met on the schematic, target of 85 ns missed
   * - 7. Narrow MP2 against the rise row
     - mp2_narrow (MP2 of every stage 100 um to 12.5 um) is caught on the schematic by
       rise_ns/schematic, 349.7 ns at ss_cold, in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24. At the other corners the rise stays under
       100 ns (98.6 ns at fs).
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
     - None yet. The timing bench will read each threshold from a reference device.
     - open, timing bench not built
   * - 10. Standby at the fast, hot crossing
     - The lv cells keep every NMOS at the least length and size, and set their delay with long,
       narrow PMOS and PMOS gate loads, because the kit's lv NMOS leaks more when drawn longer.
       Rows lv_leak_* hold each combined delay and NOR cell to 2 nA at 27 C, and the worst is 0.86
       nA (lv_delay_nor_n6_d4_l2_c1p5 at ff) in ``signoff run signoff/primitives.toml`` of
       2026-12-24. At ff and 85 C the same cells draw 2.2 nA to 6.4 nA (primitives datasheet,
       section 4.5), so fifteen of the smallest would take 35 nA of the 62 nA. The crossing run
       of the pump is not built.
     - lv cells closed at 27 C, crossing open
   * - 11. CI time
     - A whole ``.ci/run`` on a clean clone took 222 s on 8 cores on 2026-12-24, with the pulse
       bench on the schematic at five corners, 40 samples and four faults. The pump's extraction
       and its other benches are not timed yet.
     - open until the first extraction of the pump
   * - 12. Gate drive of MP2 across one VDD
     - MP2's gate is set to the driver's low rail O_(k-2) and held there once O_(k-1) has risen
       (pump datasheet, section 2.2). mp2_driver_one_vdd, which moves the low rail to O_(k-1), is
       caught by peak_ratio/schematic, 2.79 at ss_cold, in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24.
     - caught on the schematic
   * - 16. Isolation wells on the chain nodes
     - Every switch pair of the stage ties ISO to its own MID. The hold device of MP2's gate has
       its MID on the low rail O_(k-2), so its isolation box (w = 2 um) lies on O_1 to O_3. The
       fault iso_on_top, which ties every pair's ISO to A_k, lowers the peak to 3.244 at ff_hot and
       lifts the rise to 104.4 ns at ss_cold in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24, but its row is peak_ratio/schematic, which it
       does not fail. It stands in ``signoff/pending``.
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

A second reading of the plan and the specification gave the cases below. The pump they concern is
not built yet, so each is held as project rows in ``signoff/pulse_pump.toml``, written now and
pending until their benches exist.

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
       released and recharged. Row burst_order_faults (at most 0) over a bench that sweeps short
       pulses and gaps from rest.
     - not built yet, row pending
   * - 2. No row checks that the pump returns to rest and can pulse again
     - Rows repeat_rest_mv (output at most 40 mV before the second pulse at 10 kHz) and
       repeat_peak_ratio (second peak at least 3.0 VDD), at every corner.
     - not built yet, rows pending
   * - 3. A pump that fails to pump at VDD 1.2 V passes every row
     - Rows peak_ratio_1v2 (from the stress run) and the four timing orders at VDD 1.2 V, at
       every corner.
     - not built yet, rows pending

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
       stress half needs the stress command bench of the pump.
     - lvs half caught, stress half not built
   * - metal_spacing
     - DRC (M2.b) in ``signoff run signoff/primitives.toml`` (run of 2026-12-23). The patch cuts
       the gap between the two Metal2 buses of the switches from 0.30 um to 0.20 um.
     - caught in every run
   * - mp2_narrow
     - rise_ns/schematic, 349.7 ns at ss_cold, in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24
     - caught on the schematic
   * - stack_midnode_ground
     - peak_ratio/schematic, 2.19 at ff_hot, in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24
     - caught on the schematic
   * - mp2_driver_one_vdd
     - peak_ratio/schematic, 2.79 at ss_cold, in ``signoff run signoff/pulse_pump.toml`` of 2026-12-24
     - caught on the schematic
   * - iso_on_top
     - None. The peak falls to 3.244 at ff_hot, above 3.0. The rise reaches 104.4 ns at ss_cold,
       which is not its row.
     - not caught, in ``signoff/pending``
   * - rise_chain_short, stack_midnode_short
     - None yet. They need the timing and stress benches.
     - not built
   * - guard_ring_removed
     - None yet. It needs the guard-ring check of the pump layout.
     - not built

4. Schematic study of the peak and the rise
==========================================

The stage and its drivers were sized with ngspice runs of draft netlists outside the repository
on 2026-12-24, built from the primitives' schematics with the well-junction include of each draft,
EN rising 1 us into the run (2 us for the last three rows), and the lv timing of the pump
datasheet, section 3. Each attempt and its figures are listed below, at ss_cold unless the row
says otherwise. The row "MP2 100 um, C_k 2.6 pF" is the design that was drawn, with its MP2
pull-up widened from 1.0 um to 1.1 um, the least finger of the primitive. Its figures in the
signoff run are in the pump datasheet, section 4 (3.500 and 94.3 ns at ss_cold).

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
ss_cold. The peak target is met (3.500). The rise target is not (94.3 ns). At ss_cold MP2 of the
switching stage has at most one VDD of drive during its own step, the step of stage 1 alone takes
about 40 ns to 90% of the peak, and the gate of MP2 takes about 13 ns to turn on (finding 17).
The 2.6 pF capacitors cost area. The capacitors alone take about 9900 um2 of MIM for five stages,
so the stretch row area_um2 (at most 10000 um2) will not be met by the layout.

S_VDD of every stage takes its precharge from VDD. A precharge ladder for stage 5 was not drawn,
because at VDD 1.2 V the draft reached 4.29 V at tt, so S_VDD of stage 5 blocks about 3.1 V, under
its 3.3 V rating. The stress bench will hold that at every corner.

The fall of Enable was first simulated with the stress bench. Stage 5 then took the latched
Enable directly and released with stage 1, which was corrected so that r_5 follows f_5 alone.
With the order right, MP2's gate is reset only through its 1.1 um by 2 um pull-up, which was
sized for the set at ss_cold and is far too slow for the reset. S_GND of stage 1 closes while
S_CPL is still closed, so the pump does not return to rest, and the stress bench stops on the
fall at every corner. A driven reset of MP2's gate, which must not oppose the set at ss_cold, is
the next change of the stage, and it belongs with the timing bench that measures
release_order_ns.
