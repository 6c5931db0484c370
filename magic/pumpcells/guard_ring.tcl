# ------------------------------------------------------------------------------
# guard_ring.tcl   substrate and n-well guard rings around a box
# ------------------------------------------------------------------------------

namespace eval pumpcells {
    # Thick-oxide diffusion, like the ties of the hv switches, so that the
    # ring's ThickGateOx merges with that of the devices inside.
    variable guard_kinds {
        p {diff hvpsd cont hvpsc port VSS}
        n {diff hvnsd cont hvnsc port VDD}
    }

    # Magic grows ThickGateOx 0.27 um (TGO.a) on each side of the ring, and
    # its grow-min does not widen every side of a ring, so the diffusion is
    # 0.32 um wide to give the 0.86 um of TGO.f. Metal1 stays 0.30 um wide,
    # under the width at which M1.e applies.
    variable guard_rule
    array set guard_rule {
        diff_width   0.32
        act_space    0.21
        m1_space     0.18
        act_hole     0.15
        nwell_notch  0.62
    }
}

# ==============================================================================
# Parameters and name
# ==============================================================================

# Returns the least side and area of the box, and the rule that sets them.
# The hole of a p ring is bounded by its Activ and by its Metal1, which lies
# a little further out, and that of an n ring by its n-well.
proc pumpcells::guard_ring_least {kind} {
    variable rule
    variable guard_rule
    if {$kind eq "p"} {
        set metal [expr {$guard_rule(m1_space) - ($guard_rule(diff_width) - $rule(tie_width))}]
        if {$metal > $guard_rule(act_space)} {
            return [list $metal $guard_rule(act_hole) "Metal1 space across the hole, M1.b"]
        }
        return [list $guard_rule(act_space) $guard_rule(act_hole) "Activ space across the hole, Act.b"]
    }
    return [list $guard_rule(nwell_notch) 0.0 "n-well notch across the hole, NW.b"]
}

proc pumpcells::check_guard_ring {params} {
    check_params guard_ring {{kind word {p n}} {w um 0.0 1000.0} {h um 0.0 1000.0}} $params
    dict with params {}
    lassign [guard_ring_least $kind] side area reason
    foreach key {w h} {
        set value [set $key]
        if {$value < $side - 1e-9} {
            error "guard_ring: box $key = $value um is below the least [fmt $side] um for kind $kind ($reason)"
        }
    }
    if {$w * $h < $area - 1e-9} {
        error "guard_ring: box area [format %.4f [expr {$w * $h}]] um2 is below the least $area um2 for kind $kind (Activ enclosed area, Act.e)"
    }
}

proc pumpcells::guard_ring_name {params} {
    check_guard_ring $params
    dict with params {}
    return "guard_ring_${kind}_w[size_word $w]_h[size_word $h]"
}

proc pumpcells::guard_ring_netlist {params} {
    variable guard_kinds
    check_guard_ring $params
    return [dict create ports [dict get $guard_kinds [dict get $params kind] port] body ""]
}

# ==============================================================================
# Drawing
# ==============================================================================

# Paints the frame between the box grown by inner and the box grown by outer.
proc pumpcells::paint_frame {layer w h inner outer} {
    set x1 [expr {-$outer}]
    set y1 [expr {-$outer}]
    set x2 [expr {$w + $outer}]
    set y2 [expr {$h + $outer}]
    paint_box $layer $x1 $y1 $x2 [expr {-$inner}]
    paint_box $layer $x1 [expr {$h + $inner}] $x2 $y2
    paint_box $layer $x1 [expr {-$inner}] [expr {-$inner}] [expr {$h + $inner}]
    paint_box $layer [expr {$w + $inner}] [expr {-$inner}] $x2 [expr {$h + $inner}]
}

proc pumpcells::guard_ring {params outdir} {
    variable rule
    variable guard_rule
    variable grid
    variable guard_kinds
    set cell [guard_ring_name $params]
    dict with params {}
    set entry [dict get $guard_kinds $kind]

    # an n ring's well keeps the box clear and encloses the tie by NW.e1
    set inset [expr {$kind eq "n" ? $rule(nwell_tie_tgo) : 0.0}]
    set outer [expr {$inset + $guard_rule(diff_width)}]
    set metal [expr {($guard_rule(diff_width) - $rule(tie_width)) / 2.0}]
    set cont  [expr {$metal + $rule(cont_activ)}]

    fresh_cell $cell
    paint_frame [dict get $entry diff] $w $h $inset $outer
    paint_frame metal1 $w $h [expr {$inset + $metal}] [expr {$outer - $metal}]
    paint_frame [dict get $entry cont] $w $h [expr {$inset + $cont}] [expr {$outer - $cont}]
    if {$kind eq "n"} {
        paint_frame nwell $w $h 0.0 [expr {$outer + $inset}]
    }

    # label on the bare Metal1 outside the contacts, mid bottom side
    set x [expr {$grid * round($w / (2.0 * $grid))}]
    pin [dict get $entry port] metal1 $x [expr {$metal - $outer + $rule(cont_activ) / 2.0}]

    save_cell $cell $outdir
    return $cell
}
