* pump_area case: a cell with no layout
.subckt pump EN VOUT VDD VSS
XS1 a b c stage
XC1 a VSS celly
.ends
