# ------------------------------------------------------------------------------
# primitives.tcl   sizes of the primitives under test
# ------------------------------------------------------------------------------

set primitive_sizes {
    hv_switch_pair   {w 2.0   l 0.6 nf 1}
    hv_switch_pair   {w 5.0   l 0.6 nf 1}
    hv_switch_pair   {w 10.0  l 0.6 nf 2}
    hv_pmos_welltied {w 4.0   l 0.5 nf 1}
    hv_pmos_welltied {w 30.0  l 0.5 nf 3}
    hv_pmos_welltied {w 100.0 l 0.5 nf 10}
    guard_ring       {kind p w 0.62 h 0.62}
    guard_ring       {kind n w 0.62 h 0.62}
    guard_ring       {kind p w 40.0 h 14.0}
}
