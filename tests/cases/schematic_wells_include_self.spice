* -----------------------------------------------------------------------------
* schematic_wells_include_self.spice   includes itself
* -----------------------------------------------------------------------------

.include schematic_wells_include_self.spice

.subckt toy_top A VSS
R1 A VSS 1k
.ends
