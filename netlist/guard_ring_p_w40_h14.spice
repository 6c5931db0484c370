* guard_ring_p_w40_h14
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt guard_ring_p_w40_h14 VSS

.ends
