6. Device stress
================

The stress bench (``benches/stress.tcl``, a command bench of ``signoff/pulse_pump.toml``) reads
every kit device and its terminal nets from the netlist that signoff simulates, by flattening the
hierarchy below the testbench instance ``xdut en vout vdd 0 pulse_pump`` with the node names that
ngspice gives (``xdut.xs1.g2``). It runs one Enable pulse at the corner's VDD, rising at 2 us and
falling 500 ns later, with the well diodes of ``netlist/pulse_pump_wells.spice`` and gmin 1e-18
as in the pulse bench. The run ends at 3.5 us and saves every device net from 1.5 us on, because
the supply ramp of the start from zero is no operating condition of the pump. A device's nets are
taken from the netlist itself, so a bulk moved in the layout shows as a new d-b pair.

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
waveforms, among them one NMOS at a bias worked by hand (ratio 3.0 V / 3.3 V = 0.909).

The figures at VDD 1.2 V from ``signoff sim signoff/pulse_pump.toml stress --schematic --at
vdd=1.2 --samples 0`` of 2026-12-24 on ``netlist/pulse_pump.spice`` are given below. At tt,
ff_hot and fs ngspice stopped on the fall of EN (time step too small at ``xdut.xs1.m2``, near
2.504 us), so those corners have no figures.

======== ============ ========== =============== ============================ ===============================
Corner   stress_ratio peak_ratio well_forward_v  Worst device, pair           Worst junction
                                 (V)
======== ============ ========== =============== ============================ ===============================
tt       no run       no run     no run          ngspice stopped at 2.504 us
ss_cold  1.023        3.694      0.472           xdut.xcvd1.xpa, g-d 1.689 V  xdut.xs2.xpd2 isolbox, sub-nwell
ff_hot   no run       no run     no run          ngspice stopped at 2.504 us
sf       1.406        3.550      0.442           xdut.xirdy.xpa, g-d 2.320 V  xdut.xs2.xpd2 isolbox, sub-nwell
fs       no run       no run     no run          ngspice stopped at 2.504 us
======== ============ ========== =============== ============================ ===============================

The rows stress_ratio (at most 1.0) and well_forward_v (at most 0.3 V) fail at ss_cold and sf,
and peak_ratio_1v2 (at least 3.0) is met at both. In that run every stage's r_k falls within
about 1 ns of EN, so the stages release together rather than from stage 1 to stage 5. G2 of
stages 1 and 2 is then carried below VSS, which forward biases the substrate junction of the
isolation well of XPD2.
