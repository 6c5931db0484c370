* -----------------------------------------------------------------------------
* schematic_wells_unclosed.spice   netlist whose .subckt has no .ends
* -----------------------------------------------------------------------------

.subckt toy_top A VSS
R1 A VSS 1k
