# ------------------------------------------------------------------------------
# switches.tcl   hv switch pair and well-tied hv PMOS
# ------------------------------------------------------------------------------

# ==============================================================================
# Switch primitives
# ==============================================================================

namespace eval pumpcells {
    variable switches {
        hv_switch_pair {
            device sg13_hv_nmos
            reach  "n+ diffusion"
            spec   {{w um 1.0 100.0} {l um 0.1 10.0} {nf count 1 20}}
        }
        hv_pmos_welltied {
            device sg13_hv_pmos
            reach  "p+ diffusion"
            spec   {{w um 1.0 200.0} {l um 0.1 10.0} {nf count 1 40}}
        }
    }
}

# Checks the parameters of a switch primitive and returns its finger width.
proc pumpcells::check_switch {primitive params} {
    variable switches
    if {![dict exists $switches $primitive]} {
        error "pumpcells: unknown primitive '$primitive'"
    }
    set entry [dict get $switches $primitive]
    check_params $primitive [dict get $entry spec] $params
    set l  [dict get $params l]
    set nf [dict get $params nf]
    check_length $primitive [dict get $entry device] l $l
    check_tie_reach $primitive [dict get $entry reach] $l $nf
    return [finger_width $primitive [dict get $params w] $nf]
}

proc pumpcells::switch_name {primitive params} {
    check_switch $primitive $params
    dict with params {}
    return "${primitive}_[size_tag $w $l $nf]"
}

proc pumpcells::hv_switch_pair_name {params} {
    return [switch_name hv_switch_pair $params]
}

proc pumpcells::hv_pmos_welltied_name {params} {
    return [switch_name hv_pmos_welltied $params]
}

# ==============================================================================
# Schematics
# ==============================================================================

proc pumpcells::switch_size {params} {
    dict with params {}
    return "w=[spice_um $w] l=[spice_um $l] ng=$nf m=1"
}

proc pumpcells::hv_switch_pair_netlist {params} {
    set size [switch_size $params]
    return [dict create ports "TOP MID BOT G2 G3 ISO VSS" body [join [list \
        "XMN2 MID G2 BOT VSS sg13_hv_nmos $size" \
        "XMN3 TOP G3 MID MID sg13_hv_nmos $size"] \n]]
}

proc pumpcells::hv_pmos_welltied_netlist {params} {
    return [dict create ports "D G S W" body "XMP D G S W sg13_hv_pmos [switch_size $params]"]
}

# Draws the fingered device of a primitive in a cell of its own and returns
# the cell and the bbox of its gates.
proc pumpcells::device_child {primitive params suffix outdir} {
    variable switches
    set finger [check_switch $primitive $params]
    set cell "[cell_name $primitive $params]_$suffix"
    addpath $outdir
    dict with params {}
    set gates [device_cell $cell [dict get $switches $primitive device] $finger $l $nf]
    save_cell $cell $outdir
    return [list $cell $gates]
}

# ==============================================================================
# hv_pmos_welltied
# ==============================================================================

proc pumpcells::hv_pmos_welltied {params outdir} {
    variable rule
    lassign [device_child hv_pmos_welltied $params mp $outdir] devcell gates
    set cell [cell_name hv_pmos_welltied $params]
    dict with params {}

    fresh_cell $cell
    place $devcell 0 0
    set geo [route_fingers $gates 0 $l $nf drain]
    dict with geo {}

    # well tie to the left of the first drain
    set diff_left [expr {[lindex $strips 0] - $rule(sd_diff_half)}]
    set tx1 [expr {$diff_left - $rule(tie_gap) - $rule(tie_width)}]
    lassign [tie_strip hvnsd hvnsc $tx1 $gy1 $gy2] tx1 tx2

    # one n-well over device and tie
    set nw $rule(nwell_tie_tgo)
    paint_box nwell [expr {$tx1 - $nw}] [expr {$gy1 - $nw}] \
        [expr {[lindex $strips end] + $rule(sd_diff_half) + $nw}] [expr {[lindex $strap 1] + $nw}]

    # pins
    pin D metal2 [bus_pin_x $strips] [expr {([lindex $upper 1] + [lindex $upper 3]) / 2.0}]
    pin S metal2 [bus_pin_x $strips] [expr {([lindex $lower 1] + [lindex $lower 3]) / 2.0}]
    pin G metal1 [expr {($gx1 + $gx2) / 2.0}] [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
    pin W metal1 [expr {($tx1 + $tx2) / 2.0}] [tie_pin_y $gy2]

    save_cell $cell $outdir
    return $cell
}

# ==============================================================================
# hv_switch_pair
# ==============================================================================

proc pumpcells::hv_switch_pair {params outdir} {
    variable rule
    lassign [device_child hv_switch_pair $params mn $outdir] devcell gates
    set cell [cell_name hv_switch_pair $params]
    dict with params {}
    lassign $gates gx1 gy1 gx2 gy2

    fresh_cell $cell

    # MN2 on the substrate at x = 0
    place $devcell 0 0
    set mn2 [route_fingers $gates 0 $l $nf drain]
    set mn2_right [lindex [dict get $mn2 strips] end]
    set mn2_right [expr {$mn2_right + $rule(sd_diff_half)}]
    set mn2_left  [expr {[lindex [dict get $mn2 strips] 0] - $rule(sd_diff_half)}]

    # isolation box: ring outer edge, then MN3 inside it
    set ring_x1 [expr {$mn2_right + $rule(iso_gap)}]
    set ring_in_x1 [expr {$ring_x1 + $rule(iso_ring)}]
    set mn3_left [expr {$ring_in_x1 + $rule(iso_activ_nw)}]
    set x3 [expr {$mn3_left - $mn2_left}]
    place $devcell $x3 0
    set mn3 [route_fingers $gates $x3 $l $nf source]
    set mn3_right [expr {[lindex [dict get $mn3 strips] end] + $rule(sd_diff_half)}]

    # MN3 bulk tie in the isolated p-well, joined to MID
    set bx1 [expr {$mn3_right + $rule(tie_gap)}]
    lassign [tie_strip hvpsd hvpsc $bx1 $gy1 $gy2] bx1 bx2
    set ring_in_x2 [expr {$bx2 + $rule(iso_activ_nw)}]
    set ring_x2 [expr {$ring_in_x2 + $rule(iso_ring)}]
    set strap_top [lindex [dict get $mn3 strap] 1]
    set ring_in_y1 [expr {$gy1 - $rule(iso_activ_nw)}]
    set ring_in_y2 [expr {$strap_top + 0.30}]
    set ring_y1 [expr {$ring_in_y1 - $rule(iso_ring)}]
    set ring_y2 [expr {$ring_in_y2 + $rule(iso_ring)}]

    set nbl $rule(iso_nbl_in)
    paint_box dnwell [expr {$ring_x1 + $nbl}] [expr {$ring_y1 + $nbl}] \
        [expr {$ring_x2 - $nbl}] [expr {$ring_y2 - $nbl}]
    paint_box nwell $ring_x1 $ring_y1 $ring_x2 $ring_y2
    paint_box pwell $ring_in_x1 $ring_in_y1 $ring_in_x2 $ring_in_y2

    # n+ tie of the ring on its right side, the isolation pin
    set ix1 [expr {$ring_in_x2 + ($rule(iso_ring) - $rule(tie_width)) / 2.0}]
    lassign [tie_strip hvnsd hvnsc $ix1 $gy1 $gy2] ix1 ix2

    # MID joins MN2's drain bus, MN3's source bus and the bulk tie
    lassign [dict get $mn2 upper] ux1 uy1 ux2 uy2
    paint_box metal2 $ux1 $uy1 $bx2 $uy2
    paint_box via1 [expr {$bx1 + 0.05}] [expr {$uy1 + 0.05}] [expr {$bx2 - 0.05}] [expr {$uy2 - 0.05}]

    # substrate tie left of MN2
    set vx1 [expr {$mn2_left - $rule(tie_gap) - $rule(tie_width)}]
    lassign [tie_strip hvpsd hvpsc $vx1 $gy1 $gy2] vx1 vx2

    # pins
    set uyc [expr {($uy1 + $uy2) / 2.0}]
    lassign [dict get $mn2 lower] lx1 ly1 lx2 ly2
    lassign [dict get $mn3 lower] tx1 ty1 tx2 ty2
    pin MID metal2 [expr {($ux2 + $bx1) / 2.0}] $uyc
    pin BOT metal2 [bus_pin_x [dict get $mn2 strips]] [expr {($ly1 + $ly2) / 2.0}]
    pin TOP metal2 [bus_pin_x [dict get $mn3 strips]] [expr {($ty1 + $ty2) / 2.0}]
    set s2 [dict get $mn2 strap]
    set s3 [dict get $mn3 strap]
    pin G2 metal1 [expr {([dict get $mn2 gx1] + [dict get $mn2 gx2]) / 2.0}] [expr {([lindex $s2 0] + [lindex $s2 1]) / 2.0}]
    pin G3 metal1 [expr {([dict get $mn3 gx1] + [dict get $mn3 gx2]) / 2.0}] [expr {([lindex $s3 0] + [lindex $s3 1]) / 2.0}]
    pin ISO metal1 [expr {($ix1 + $ix2) / 2.0}] [tie_pin_y $gy2]
    pin VSS metal1 [expr {($vx1 + $vx2) / 2.0}] [tie_pin_y $gy2]

    save_cell $cell $outdir
    return $cell
}
