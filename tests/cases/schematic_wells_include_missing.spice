* -----------------------------------------------------------------------------
* schematic_wells_include_missing.spice   includes a file that is not there
* -----------------------------------------------------------------------------

.include schematic_wells_nowhere.spice

.subckt toy_top A VSS
R1 A VSS 1k
.ends
