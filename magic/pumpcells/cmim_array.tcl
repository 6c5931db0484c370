# ------------------------------------------------------------------------------
# cmim_array.tcl   rows and columns of cap_cmim units joined into one capacitor
# ------------------------------------------------------------------------------

# Nothing is drawn on Metal4 or below and no pblock, so that the array can
# lie over active circuitry.

namespace eval pumpcells {
    # w and l are the MIM sides of one unit (the generator allows 2 um to
    # 30 um). 16 x 16 units of 30 um already hold 230400 um2 of MIM, over the
    # 174800 um2 that MIM.gR recommends for a whole chip.
    variable cmim_spec {{w um 2.0 30.0} {l um 2.0 30.0} {rows count 1 16} {cols count 1 16}}

    # SG13G2 Layout Rules 6.11 and the kit generator's own values
    variable cmim_rule
    array set cmim_rule {
        mim_space      0.60
        m5_enclosure   0.60
        contact_inset  0.20
        tm1_width      1.64
    }
}

# Checks the parameters of a cmim_array.
proc pumpcells::check_cmim {params} {
    variable cmim_spec
    check_params cmim_array $cmim_spec $params
    # The generator centres each plate on its origin and rounds both halves
    # up to the 0.005 um grid, so a side that is an odd number of grid steps
    # would be drawn 0.005 um wider than asked.
    foreach key {w l} {
        set value [dict get $params $key]
        set steps [expr {round($value / 0.005)}]
        if {$steps % 2} {
            error "cmim_array: parameter '$key' = $value um is not a multiple of 0.01 um; the kit's generator centres the plate and would draw it [fmt [expr {($steps + 1) * 0.005}]] um"
        }
    }
}

proc pumpcells::cmim_array_name {params} {
    check_cmim $params
    dict with params {}
    return "cmim_array_w[size_word $w]_l[size_word $l]_r${rows}_c$cols"
}

# One cap_cmim per unit, top plate first.
proc pumpcells::cmim_array_netlist {params} {
    check_cmim $params
    dict with params {}
    set size "w=[spice_um $w] l=[spice_um $l]"
    set body {}
    for {set r 1} {$r <= $rows} {incr r} {
        for {set c 1} {$c <= $cols} {incr c} {
            lappend body "XC${r}_$c TOP BOT cap_cmim $size"
        }
    }
    return [dict create ports "TOP BOT" body [join $body \n]]
}

# Geometry of the array in um, lower left corner of the Metal5 sheet at 0 0.
proc pumpcells::cmim_geometry {params} {
    variable cmim_rule
    dict with params {}
    set pitch_x [expr {$w + $cmim_rule(mim_space)}]
    set pitch_y [expr {$l + $cmim_rule(mim_space)}]
    set x0 [expr {$cmim_rule(m5_enclosure) + $w / 2.0}]
    set y0 [expr {$cmim_rule(m5_enclosure) + $l / 2.0}]
    # half sides of a unit's TopMetal1, as the generator draws it
    set tx [expr {max($w / 2.0 - $cmim_rule(contact_inset), $cmim_rule(tm1_width) / 2.0)}]
    set ty [expr {max($l / 2.0 - $cmim_rule(contact_inset), $cmim_rule(tm1_width) / 2.0)}]
    set xn [expr {$x0 + ($cols - 1) * $pitch_x}]
    set yn [expr {$y0 + ($rows - 1) * $pitch_y}]
    return [dict create pitch_x $pitch_x pitch_y $pitch_y x0 $x0 y0 $y0 \
        m5 [list 0 0 [expr {$xn + $w / 2.0 + $cmim_rule(m5_enclosure)}] \
                      [expr {$yn + $l / 2.0 + $cmim_rule(m5_enclosure)}]] \
        tm1 [list [expr {$x0 - $tx}] [expr {$y0 - $ty}] [expr {$xn + $tx}] [expr {$yn + $ty}]]]
}

proc pumpcells::cmim_array {params outdir} {
    variable cmim_rule
    set cell [cmim_array_name $params]
    set unit ${cell}_unit
    addpath $outdir
    dict with params {}

    # one unit, drawn by the kit; guard 1 would make it a cap_rfcmim
    fresh_cell $unit
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list \
        w $w l $l nx 1 ny 1 guard 0 doports 0 upcontact 0 bconnect 0 tconnect 0]]
    save_cell $unit $outdir

    set geo [cmim_geometry $params]
    dict with geo {}
    fresh_cell $cell
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            place $unit [expr {$x0 + $c * $pitch_x}] [expr {$y0 + $r * $pitch_y}]
        }
    }

    # shared plates
    paint_box metal5 {*}$m5
    paint_box metal6 {*}$tm1

    # TOP on the TopMetal1 sheet over the first unit, BOT on the Metal5 border
    pin TOP metal6 $x0 $y0
    pin BOT metal5 [expr {$cmim_rule(m5_enclosure) / 2.0}] $y0

    save_cell $cell $outdir
    return $cell
}
