* pump_area case: two stages of 10 um x 20 um and three cells of 2 um x 3 um
.subckt pump EN VOUT VDD VSS
XS2 a b c stage
XS1 d e f stage
XC1 a VSS cellx
XC2 b VSS cellx
XC3 c VSS cellx
.ends

.subckt cellx A VSS
.ends
