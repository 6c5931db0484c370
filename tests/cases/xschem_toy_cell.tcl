# ------------------------------------------------------------------------------
# xschem_toy_cell.tcl   toy cell of three primitives for the xschem tests
# ------------------------------------------------------------------------------

cell  toy_cell
ports {IN in  OUT out  VDD inout  VSS inout}

instance XP  hv_pmos_welltied_w4_l0p5_f1 {D OUT G IN S VDD W VDD}
instance XC  cmim_array_w2_l2_r1_c1      {TOP OUT BOT VSS}
instance XDN lv_delay_nor_n4_d1_l0p5_c0  {IN IN B VSS OUT MID Y OUT VDD VDD VSS VSS}
