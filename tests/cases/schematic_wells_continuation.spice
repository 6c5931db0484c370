* -----------------------------------------------------------------------------
* schematic_wells_continuation.spice   continuation line with nothing before
* -----------------------------------------------------------------------------
+ A VSS toy_top

.subckt toy_top A VSS
R1 A VSS 1k
.ends
