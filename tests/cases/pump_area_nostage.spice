* pump_area case: no stage instance
.subckt pump EN VOUT VDD VSS
XC1 a VSS cellx
.ends
