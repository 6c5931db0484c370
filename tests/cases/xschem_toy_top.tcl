# ------------------------------------------------------------------------------
# xschem_toy_top.tcl   toy top of two toy cells and a NOR for the xschem tests
# ------------------------------------------------------------------------------

cell  toy_top
ports {EN in  VOUT out  VDD inout  VSS inout}

foreach {name input output} {XT1 EN N1 XT2 N1 VOUT} {
    instance $name toy_cell [list IN $input OUT $output VDD VDD VSS VSS]
}
instance XN lv_nor2_d1 {A N1 B EN Y NB VDD VDD VSS VSS}
