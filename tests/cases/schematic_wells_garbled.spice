* -----------------------------------------------------------------------------
* schematic_wells_garbled.spice   netlist with a line that is no SPICE
* -----------------------------------------------------------------------------

.subckt toy_top A VSS
R1 A VSS 1k
?? A VSS 1k
.ends
