* -----------------------------------------------------------------------------
* schematic_wells_deck.spice   toy stage on the netlist's own top level
* -----------------------------------------------------------------------------
* The test copies the primitives' netlists and the toy beside this file.

.include schematic_wells_toy.spice
xa a o VPWR en VPWR gnd toy_stage
xb o out a en VPWR gnd toy_stage
