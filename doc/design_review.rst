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
     - None yet. The stage schematic and the timing bench (handoff_ns, reclose_ns) will cover it.
     - open, schematic not drawn
   * - 2. Non-overlap fault against threshold skew
     - None yet. rise_chain_short is applied in the schematic study before its entry is written.
     - open, timing bench not built
   * - 3. Probes and device voltages under layout faults
     - Partly: mn3_bulk_ground is caught by LVS in ``signoff run signoff/primitives.toml``.
       Its stress half needs the stress command bench.
     - lvs half closed, stress half open
   * - 4. Shorted stack mid node against the stress row
     - None yet. stack_midnode_short and stack_midnode_ground need the stress and pulse benches.
       The pair's own blocking figure (section 1.4 of the primitives datasheet, same run) shows MID
       at 0.56 to 0.60 of 3.3 V with MN3's gate on a 2.0 V tap.
     - open, faults not built
   * - 5. Wells absent from every simulation
     - Partly: ``checks/well_junctions.tcl`` writes the kit diodes of each cell's wells, tested
       against hand calculations in ``make check``, and the primitives' bench carries them in the
       run ``signoff run signoff/primitives.toml`` of 2026-12-23 (primitives datasheet, sections
       1.4 and 4). The pump benches and well_forward_v are not built.
     - script closed, pump benches open
   * - 6. Rise time at ss_cold and the parasitic budget
     - Rows mp_ron_w4, mp_ron_w30 and mp_ron_w100 hold the hv PMOS to 222 kOhm·um plus 5% at
       ss_cold (221.9 kOhm·um in the run ``signoff run signoff/primitives.toml`` of 2026-12-23).
       The hand analysis (``make budget`` on that run, hand analysis datasheet) counts the MIM
       plates, junctions, channels, n-wells and wiring: 168.7 fF on each A node and 109.4 fF on
       each O node with 60 um switches. It estimates a peak of 3.259 at the least (ff_hot) and a
       rise of 101.0 ns at ss_cold with settling delays of 3.56, 9.55, 16.42 and 24.29 ns, which
       misses rise_ns by 1.0 ns. A step simulation at ss_cold shows the settling delays of stages 5
       and 4 too short for their steps (3.85 ns and 5.86 ns to 63%).
     - budget written, rise estimate misses at ss_cold; the schematic study sizes the delays
   * - 7. Narrow MP2 against the rise row
     - None yet. mp2_narrow needs the pump and the pulse bench.
     - open, fault not built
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
     - A whole ``.ci/run`` on a clean clone took 18 s on 8 cores on 2026-12-23 (tests and both
       configurations). The pump benches are not timed yet.
     - open until the first extraction of the pump
   * - 12. Gate drive of MP2 across one VDD
     - None yet. The stage drivers are not drawn.
     - open, schematic not drawn
   * - 16. Isolation wells on the chain nodes
     - Partly: hv_switch_pair brings its isolation n-well out on the pin ISO, so that the pump can
       tie it to the pair's own MID. The well-junction include of the 5 um pair gives 55.3 fF for
       the whole box at 0 V (primitives datasheet, section 4, ``make check`` of 2026-12-23), of
       which 25.6 fF lies to the substrate. The pump is not drawn.
     - primitive closed, pump open
   * - 17. Commands from the lv domain at ss_cold
     - None yet. The stage drivers and the lv cells are not drawn.
     - open, schematic not drawn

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
   * - mp2_narrow, rise_chain_short, stack_midnode_short, stack_midnode_ground
     - None yet. They need the pump schematic and its benches.
     - not built
   * - guard_ring_removed
     - None yet. It needs the guard-ring check of the pump layout.
     - not built
