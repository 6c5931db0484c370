* guard_ring_n_w0p62_h0p62
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt guard_ring_n_w0p62_h0p62 VDD

.ends
