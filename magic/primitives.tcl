# ------------------------------------------------------------------------------
# primitives.tcl   sizes of the primitives under test and in use
# ------------------------------------------------------------------------------

# The last seven are the sizes that the pump adds, four for its stage and
# three lv delays that hold back one edge for its sequencer.
set primitive_sizes {
    hv_switch_pair   {w 2.0   l 0.6 nf 1}
    hv_switch_pair   {w 5.0   l 0.6 nf 1}
    hv_switch_pair   {w 10.0  l 0.6 nf 2}
    hv_pmos_welltied {w 4.0   l 0.5 nf 1}
    hv_pmos_welltied {w 30.0  l 0.5 nf 3}
    hv_pmos_welltied {w 100.0 l 0.5 nf 10}
    cmim_array       {w 2.0   l 2.0 rows 1 cols 1}
    cmim_array       {w 12.0  l 8.0 rows 2 cols 3}
    cmim_array       {w 9.2   l 9.2 rows 4 cols 4}
    guard_ring       {kind p w 0.62 h 0.62}
    guard_ring       {kind n w 0.62 h 0.62}
    guard_ring       {kind p w 40.0 h 14.0}
    lv_delay         {stages 4 drive 1 lp 0.5 load 0.0}
    lv_delay         {stages 4 drive 2 lp 2.0 load 1.0}
    lv_delay         {stages 6 drive 4 lp 2.0 load 1.5}
    lv_nor2          {drive 1}
    lv_nor2          {drive 2}
    lv_nor2          {drive 4}
    lv_delay_nor     {stages 4 drive 1 lp 0.5 load 0.0}
    lv_delay_nor     {stages 4 drive 2 lp 2.0 load 1.0}
    lv_delay_nor     {stages 6 drive 4 lp 2.0 load 1.5}
    hv_switch_pair   {w 20.0  l 0.6 nf 4}
    hv_pmos_welltied {w 60.0  l 0.5 nf 6}
    hv_pmos_welltied {w 1.1   l 2.0 nf 1}
    cmim_array       {w 9.2   l 9.2 rows 4 cols 5}
    lv_delay         {stages 6 drive 4 lp 2.0 load 1.5 edge fall}
    lv_delay         {stages 6 drive 4 lp 2.0 load 1.5 edge rise}
    lv_delay_nor     {stages 6 drive 4 lp 2.0 load 1.5 edge fall}
}
