# ------------------------------------------------------------------------------
# lv_delay_nor.tcl   lv delay cell, 2-input NOR and the two combined
# ------------------------------------------------------------------------------

namespace eval pumpcells {
    # The lv NMOS leaks more as it gets longer (1.3 nA/um at 0.13 um, about
    # 10 nA/um at 0.5 um, ff and 85 C), so every NMOS stays at the least
    # length and width and the delay is set by long, narrow PMOS, which leak
    # less the longer they are, and by PMOS gate loads on the slow nodes.
    variable lv_size
    array set lv_size {
        slow_wn   0.15
        slow_ln   0.13
        slow_wp   0.15
        buf_wn    0.15
        buf_ln    0.13
        buf_wp    0.30
        buf_lp    0.20
        out_wn    0.30
        out_ln    0.13
        out_wp    0.45
        out_lp    0.20
        nor_wn    0.30
        nor_ln    0.13
        nor_wp    0.90
        nor_lp    0.20
        load_min  0.50
    }

    # Widest finger of each device, so that every lv cell fits one row. A
    # wider device is split into equal fingers on the 0.005 um grid.
    variable lv_finger
    array set lv_finger {
        sg13_lv_nmos 0.60
        sg13_lv_pmos 1.50
    }
    variable lv_wmin 0.15
}

# ==============================================================================
# Parameters and names
# ==============================================================================

# stages counts every inverter: stages - 2 slow ones, then a small buffer and
# the output inverter of the chosen drive. An even count of slow stages puts
# one slow rise in each path per pair, so both edges see the same delay.
#
# edge names the output edges that the gate loads hold back: both, or only
# rise or fall. Only a node that rises on a held edge carries a load, an odd
# node for a falling output and an even one for a rising output. Such a node
# is high once the edge has passed, and a load on a high node draws no gate
# current, where a load on a low node is an inverted PMOS that draws current
# through its oxide. A cell that holds back only the edge by which its chain
# returns to rest draws no load current at rest. Optional; both when left out.
proc pumpcells::lv_delay_params {params} {
    if {![catch {dict size $params}] && ![dict exists $params edge]} {
        dict set params edge both
    }
    return $params
}

proc pumpcells::check_lv_delay {params} {
    variable lv_size
    set params [lv_delay_params $params]
    check_params lv_delay {{stages count 2 12} {drive count 1 8} {lp um 0.13 4.0} {load um 0.0 4.0}
        {edge word {both rise fall}}} $params
    dict with params {}
    if {$stages % 2 != 0} {
        error "lv_delay: parameter 'stages' = $stages is odd; the cell must not invert"
    }
    if {$load > 0 && $load < $lv_size(load_min) - 1e-9} {
        error "lv_delay: parameter 'load' = $load um is neither 0 nor at least $lv_size(load_min) um"
    }
    if {$edge ne "both" && $load == 0} {
        error "lv_delay: parameter 'edge' = $edge needs a load; without one both edges are alike"
    }
    if {$load > 0} {
        lv_fingers lv_delay "load" sg13_lv_pmos $load
    }
}

# Returns the finger count of a device of total width w: the fewest fingers
# no wider than the limit whose width lies on the grid.
proc pumpcells::lv_fingers {primitive what device w} {
    variable lv_finger
    variable lv_wmin
    set limit $lv_finger($device)
    set ng [expr {max(1, int(ceil($w / $limit - 1e-9)))}]
    while {![on_grid [expr {$w / $ng}]]} {
        incr ng
        if {$w / $ng < $lv_wmin - 1e-9} {
            error "$primitive: $what of [fmt $w] um cannot be split into fingers of at most $limit um on the 0.005 um grid"
        }
    }
    return $ng
}

proc pumpcells::check_lv_nor2 {params} {
    check_params lv_nor2 {{drive count 1 8}} $params
}

proc pumpcells::lv_delay_tag {params} {
    set params [lv_delay_params $params]
    dict with params {}
    set tag "n${stages}_d${drive}_l[size_word $lp]_c[size_word $load]"
    if {$edge ne "both"} {
        append tag _$edge
    }
    return $tag
}

proc pumpcells::lv_delay_name {params} {
    check_lv_delay $params
    return "lv_delay_[lv_delay_tag $params]"
}

proc pumpcells::lv_nor2_name {params} {
    check_lv_nor2 $params
    return "lv_nor2_d[dict get $params drive]"
}

proc pumpcells::lv_delay_nor_name {params} {
    check_lv_delay $params
    return "lv_delay_nor_[lv_delay_tag $params]"
}

# ==============================================================================
# Schematics
# ==============================================================================

proc pumpcells::lv_device {name d g s b device w l} {
    set ng [lv_fingers $name "width" $device $w]
    return "$name $d $g $s $b $device w=[spice_um $w] l=[spice_um $l] ng=$ng m=1"
}

proc pumpcells::lv_delay_netlist {params} {
    variable lv_size
    check_lv_delay $params
    set params [lv_delay_params $params]
    dict with params {}
    set lines {}
    set slow [expr {$stages - 2}]
    set nodes [list IN]
    for {set i 1} {$i < $stages} {incr i} {
        lappend nodes "n$i"
    }
    lappend nodes OUT

    # slow stages, each with its gate load to VDD on the nodes that rise on
    # a slowed edge: odd nodes rise as the output falls, even ones as it rises.
    # The first stage's PMOS switches on the cell's input edge, which is fast,
    # and a long one would push its channel charge into n1. Where n1 carries
    # no load (edge rise) that moved n1 0.33 V above VDD and 0.17 V below VSS
    # (sf, VDD 1.2 V), so that PMOS has the buffer's length there.
    for {set i 1} {$i <= $slow} {incr i} {
        set a [lindex $nodes [expr {$i - 1}]]
        set y [lindex $nodes $i]
        set loaded [expr {$edge eq "both" || ($edge eq "fall") == ($i % 2 == 1)}]
        set l [expr {$i == 1 && $load > 0 && !$loaded ? $lv_size(buf_lp) : $lp}]
        lappend lines [lv_device XN$i $y $a VSS VSS sg13_lv_nmos $lv_size(slow_wn) $lv_size(slow_ln)]
        lappend lines [lv_device XP$i $y $a VDD VDD sg13_lv_pmos $lv_size(slow_wp) $l]
        if {$load > 0 && $loaded} {
            lappend lines [lv_device XC$i VDD $y VDD VDD sg13_lv_pmos $load $load]
        }
    }

    # buffer and output
    set i [expr {$slow + 1}]
    set a [lindex $nodes $slow]
    set y [lindex $nodes $i]
    lappend lines [lv_device XN$i $y $a VSS VSS sg13_lv_nmos $lv_size(buf_wn) $lv_size(buf_ln)]
    lappend lines [lv_device XP$i $y $a VDD VDD sg13_lv_pmos $lv_size(buf_wp) $lv_size(buf_lp)]
    incr i
    set wn [expr {$drive * $lv_size(out_wn)}]
    set wp [expr {$drive * $lv_size(out_wp)}]
    lappend lines [lv_device XN$i OUT $y VSS VSS sg13_lv_nmos $wn $lv_size(out_ln)]
    lappend lines [lv_device XP$i OUT $y VDD VDD sg13_lv_pmos $wp $lv_size(out_lp)]

    return [dict create ports "IN OUT VDD VSS" body [join $lines \n]]
}

proc pumpcells::lv_nor2_netlist {params} {
    variable lv_size
    check_lv_nor2 $params
    set drive [dict get $params drive]
    set wn [expr {$drive * $lv_size(nor_wn)}]
    set wp [expr {$drive * $lv_size(nor_wp)}]
    set lines [list \
        [lv_device XNA Y A VSS VSS sg13_lv_nmos $wn $lv_size(nor_ln)] \
        [lv_device XNB Y B VSS VSS sg13_lv_nmos $wn $lv_size(nor_ln)] \
        [lv_device XPA S A VDD VDD sg13_lv_pmos $wp $lv_size(nor_lp)] \
        [lv_device XPB Y B S VDD sg13_lv_pmos $wp $lv_size(nor_lp)]]
    return [dict create ports "A B Y VDD VSS" body [join $lines \n]]
}

# The delay cell drives input A of the NOR. The children's subcircuits are
# written into the same file, ahead of the combined cell.
proc pumpcells::lv_delay_nor_netlist {params} {
    set delay [lv_delay_name $params]
    set nor [lv_nor2_name [dict create drive [dict get $params drive]]]
    set body [join [list \
        "XDELAY IN OUT VDD VSS $delay" \
        "XNOR OUT B Y VDD VSS $nor"] \n]
    return [dict create ports "IN B OUT Y VDD VSS" body $body children [list \
        lv_delay $params \
        lv_nor2 [dict create drive [dict get $params drive]]]]
}

# ==============================================================================
# Row
# ==============================================================================

namespace eval pumpcells {
    # SG13G2 Layout Rules and the offsets at which the kit's generator puts
    # a gate contact beside its channel. A device keeps half a space from the
    # cell's sides (edge_*), and a PMOS the well's enclosure, so that cells
    # abut.
    variable lv_rule
    array set lv_rule {
        act_space     0.21
        gate_tap      0.33
        poly_act      0.07
        poly_endcap   0.18
        pad_gate      0.22
        pad_half      0.08
        m1_space      0.18
        m1_half       0.08
        m2_space      0.21
        m2_half       0.10
        bar           0.21
        via_half      0.10
        via_pad       0.145
        via_pad_long  0.315
        gate_polycont 0.22
        nwell_diff    0.31
        nwell_tie     0.24
        edge_ndiff    0.105
        edge_metal    0.105
    }

    # Device cells and lv cells drawn in this session, by folder and name.
    # A cell is drawn once, because redrawing a cell that is already placed
    # in another makes Magic rewrite its timestamps.
    variable lv_devices_drawn [dict create]
    variable lv_drawn [dict create]
}

# Heights of the row in um, from the VSS tie at y = 0 upwards. The NMOS gate
# contacts and the PMOS gate contacts face each other across one routing
# track, which holds a Metal1 gate bar and a Metal2 drain bar.
proc pumpcells::lv_row {} {
    variable rule
    variable lv_rule
    variable lv_finger
    set tie $rule(tie_width)
    set nmos_bottom [expr {max($tie + $lv_rule(gate_tap), \
        $tie + $lv_rule(poly_act) + $lv_rule(poly_endcap))}]
    set nmos_pad [expr {$nmos_bottom + $lv_finger(sg13_lv_nmos) + $lv_rule(pad_gate)}]
    set bar_y1 [expr {$nmos_pad + $lv_rule(pad_half) + $lv_rule(m1_space)}]
    set bar_y2 [expr {$bar_y1 + $lv_rule(bar)}]
    set pmos_pad [expr {$bar_y2 + $lv_rule(m1_space) + $lv_rule(pad_half)}]
    set pmos_top [expr {$pmos_pad + $lv_rule(pad_gate) + $lv_finger(sg13_lv_pmos)}]
    set ntap_y1 [expr {max($pmos_top + $lv_rule(gate_tap), \
        $pmos_top + $lv_rule(poly_endcap) + $lv_rule(poly_act))}]
    set ntap_y2 [expr {$ntap_y1 + $tie}]
    set row [dict create \
        ptap_y1 0.0 ptap_y2 $tie \
        nmos_pad $nmos_pad pmos_pad $pmos_pad \
        bar_y1 $bar_y1 bar_y2 $bar_y2 \
        nwell_y1 $bar_y1 \
        ntap_y1 $ntap_y1 ntap_y2 $ntap_y2 \
        top_y [expr {$ntap_y2 + $lv_rule(nwell_tie)}]]
    dict for {key value} $row {
        dict set row $key [snap $value]
    }
    return $row
}

proc pumpcells::snap {value} {
    variable grid
    return [fmt [expr {$grid * round($value / $grid)}]]
}

# bbox in um of the given layers of the edit cell inside an area
proc pumpcells::layer_bbox {layers {area {-1000 -1000 1000 1000}}} {
    lassign $area x1 y1 x2 y2
    select clear
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area $layers
    set bbox [select bbox]
    select clear
    if {[llength $bbox] != 4} {
        error "pumpcells: no $layers found in [cellname list self]"
    }
    return $bbox
}

proc pumpcells::snap_box {layer x1 y1 x2 y2} {
    paint_box $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]
}

# ==============================================================================
# Devices
# ==============================================================================

# Reads the devices of a schematic body into a dict by instance name.
proc pumpcells::lv_devices {schematic} {
    set devices [dict create]
    foreach line [split [dict get $schematic body] \n] {
        if {![regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=(\S+)u l=(\S+)u ng=(\d+) m=1$} \
                $line -> name d g s b model w l ng]} {
            error "pumpcells: unexpected schematic line '$line'"
        }
        dict set devices $name [dict create d $d g $g s $s b $b model $model w $w l $l ng $ng]
    }
    return $devices
}

# Draws one kit device in a cell of its own, gate contacts towards the
# routing track, and returns its geometry around the cell origin.
proc pumpcells::lv_device_cell {device outdir} {
    variable lv_devices_drawn
    variable lv_rule
    dict with device {}
    if {$model eq "sg13_lv_pmos"} {
        set kind pmos
        set contacts {topc 0 botc 1}
        set diffusion "pdiff,pdiffc"
        set contact_layer pdiffc
    } else {
        set kind nmos
        set contacts {topc 1 botc 0}
        set diffusion "ndiff,ndiffc"
        set contact_layer ndiffc
    }
    set cell "lv_${kind}_[size_tag $w $l $ng]"
    set key [list [file normalize $outdir] $cell]
    if {[dict exists $lv_devices_drawn $key]} {
        return [dict get $lv_devices_drawn $key]
    }
    set finger [snap [expr {$w / double($ng)}]]

    # The generator widens the Metal1 of a short gate contact for its area,
    # and on a dogbone device that Metal1 can come closer than M1.b to the
    # diffusion contacts. The gate contact is then drawn further out until
    # the space holds.
    set push 0.0
    while 1 {
        set options [dict merge $contacts [list conn_gates 1 \
            gate_to_polycont [snap [expr {$lv_rule(gate_polycont) + $push}]]]]
        set gates [device_cell $cell $model $finger $l $ng $options]
        lassign [layer_bbox polycont] px1 py1 px2 py2
        set pad [layer_bbox metal1 [list -1000 $py1 1000 $py2]]
        set contact [layer_bbox $contact_layer]
        set short [lv_pad_shortfall $kind $pad $contact]
        if {$short <= 1e-6} {
            break
        }
        set push [expr {$push + $short}]
        if {$push > 0.2} {
            error "pumpcells: gate contact of $cell cannot be cleared from its diffusion contacts"
        }
    }

    lassign $contact cx1 cy1 cx2 cy2
    set columns {}
    for {set i 0} {$i <= $ng} {incr i} {
        lappend columns [snap [expr {$cx1 + 0.08 + $i * ($cx2 - $cx1 - 0.16) / $ng}]]
    }
    set geometry [dict create cell $cell kind $kind \
        gate [snap [expr {([lindex $gates 0] + [lindex $gates 2]) / 2.0}]] \
        pad $pad pad_y [snap [expr {($py1 + $py2) / 2.0}]] \
        contact $contact columns $columns \
        diff [layer_bbox $diffusion] \
        body [layer_bbox "$diffusion,poly,polycont"]]
    save_cell $cell $outdir
    dict set lv_devices_drawn $key $geometry
    return $geometry
}

# How much further the gate contact's Metal1 must move away from the
# diffusion contacts, whose Metal1 reaches 0.05 um past them on each side.
# Corners count as close as edges, as Magic's own check takes them.
proc pumpcells::lv_pad_shortfall {kind pad contact} {
    variable lv_rule
    lassign $pad px1 py1 px2 py2
    lassign $contact cx1 cy1 cx2 cy2
    set dx [expr {max($cx1 - 0.05 - $px2, $px1 - $cx2 - 0.05)}]
    if {$dx >= $lv_rule(m1_space) - 1e-6} {
        return 0.0
    }
    set dy [expr {$kind eq "nmos" ? $py1 - $cy2 : $cy1 - $py2}]
    return [expr {max(0.0, $lv_rule(m1_space) - $dy)}]
}

proc pumpcells::shift_box {bbox dx dy} {
    lassign $bbox x1 y1 x2 y2
    return [list [snap [expr {$x1 + $dx}]] [snap [expr {$y1 + $dy}]] \
                 [snap [expr {$x2 + $dx}]] [snap [expr {$y2 + $dy}]]]
}

# Places a device with its gate centre at x and its gate contacts on the
# row, and returns its geometry in the parent, with the x of every contact
# column.
proc pumpcells::lv_place {geometry x row} {
    variable lv_rule
    dict with geometry {}
    set dx [snap [expr {$x - $gate}]]
    set dy [snap [expr {[dict get $row ${kind}_pad] - $pad_y}]]
    place $cell $dx $dy

    set placed [dict create kind $kind cell $cell gate [snap $x]]
    foreach key {pad contact diff body} {
        dict set placed $key [shift_box [set $key] $dx $dy]
    }
    dict set placed columns [lmap column $columns {snap [expr {$column + $dx}]}]

    # the row was sized for the widest finger; a device that overruns it
    # would break the spacing to the ties or across the track
    lassign [dict get $placed diff] dx1 dy1 dx2 dy2
    lassign [dict get $placed body] bx1 by1 bx2 by2
    lassign [dict get $placed pad] px1 py1 px2 py2
    if {$kind eq "nmos"} {
        set fits [expr {$dy1 >= [dict get $row ptap_y2] + $lv_rule(gate_tap) - 1e-6
            && $by1 >= [dict get $row ptap_y2] + $lv_rule(poly_act) - 1e-6
            && $dy2 <= [dict get $row nwell_y1] - $lv_rule(nwell_diff) + 1e-6
            && $py2 <= [dict get $row bar_y1] - $lv_rule(m1_space) + 1e-6}]
    } else {
        set fits [expr {$dy2 <= [dict get $row ntap_y1] - $lv_rule(gate_tap) + 1e-6
            && $by2 <= [dict get $row ntap_y1] - $lv_rule(poly_act) + 1e-6
            && $dy1 >= [dict get $row nwell_y1] + $lv_rule(nwell_diff) - 1e-6
            && $py1 >= [dict get $row bar_y2] + $lv_rule(m1_space) - 1e-6}]
    }
    if {!$fits} {
        error "pumpcells: device cell $cell does not fit the lv row"
    }
    return $placed
}

# Offsets from a device's gate centre of its diffusion edges and of its first
# drain column.
proc pumpcells::lv_extent {geometry} {
    lassign [dict get $geometry diff] x1 y1 x2 y2
    set gate [dict get $geometry gate]
    set drain [lindex [dict get $geometry columns] 1]
    return [list [expr {$x1 - $gate}] [expr {$x2 - $gate}] [expr {$drain - $gate}]]
}

# ==============================================================================
# Wiring
# ==============================================================================

# Joins the contact columns of a placed device. Even columns are its source,
# odd ones its drain. A rail net runs on Metal1 to its rail; any other net
# gets a Via1 and a Metal2 strap to its bar, on the track (bars "track") or
# over the VDD rail (bars "top"). Returns the column x of each such net.
proc pumpcells::lv_columns {placed source drain bars row} {
    variable lv_rule
    set kind [dict get $placed kind]
    set rail [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
    lassign [dict get $placed contact] cx1 cy1 cx2 cy2
    lassign [dict get $placed pad] px1 py1 px2 py2
    set half $lv_rule(m1_half)
    set via  $lv_rule(via_half)
    set pad  $lv_rule(via_pad)
    set clear [expr {$lv_rule(m1_space) + $lv_rule(bar) / 2.0}]
    set nets [dict create]

    set i 0
    foreach x [dict get $placed columns] {
        set net [expr {$i % 2 == 0 ? $source : $drain}]
        incr i
        if {$net eq $rail} {
            if {$kind eq "nmos"} {
                snap_box metal1 [expr {$x - $half}] [dict get $row ptap_y1] [expr {$x + $half}] [expr {$cy1 + $half}]
            } else {
                snap_box metal1 [expr {$x - $half}] [expr {$cy2 - $half}] [expr {$x + $half}] [dict get $row ntap_y2]
            }
            continue
        }
        # The via's Metal1 keeps clear of the gate contacts and grows away
        # from them to the least Metal1 area (M1.d).
        set near [expr {$lv_rule(bar) / 2.0}]
        set far [expr {$lv_rule(via_pad_long) - $near}]
        set where [dict get $bars $net]
        lassign [lv_bar_span $row $where] bar_y1 bar_y2
        if {$where eq "top"} {
            set y [expr {$cy2 - $via}]
            set m1 [list [expr {$y - $far}] [expr {$y + $near}]]
            set y1 [expr {$y - $pad}]
            set y2 $bar_y2
        } elseif {$kind eq "nmos"} {
            set y [expr {min($cy2 - $via, $py1 - $clear)}]
            set m1 [list [expr {$y - $far}] [expr {$y + $near}]]
            set y1 [expr {$y - $pad}]
            set y2 $bar_y2
        } else {
            set y [expr {max($cy1 + $via, $py2 + $clear)}]
            set m1 [list [expr {$y - $near}] [expr {$y + $far}]]
            set y1 $bar_y1
            set y2 [expr {$y + $pad}]
        }
        snap_box metal1 [expr {$x - $pad}] [lindex $m1 0] [expr {$x + $pad}] [lindex $m1 1]
        snap_box via1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
        snap_box metal2 [expr {$x - $lv_rule(m2_half)}] $y1 [expr {$x + $lv_rule(m2_half)}] $y2
        dict lappend nets $net $x
    }
    return $nets
}

# Metal1 from a device's gate contact to the track.
proc pumpcells::lv_gate_stub {placed row} {
    variable lv_rule
    set x [dict get $placed gate]
    lassign [dict get $placed pad] px1 py1 px2 py2
    set half $lv_rule(m1_half)
    if {[dict get $placed kind] eq "nmos"} {
        snap_box metal1 [expr {$x - $half}] $py1 [expr {$x + $half}] [dict get $row bar_y2]
    } else {
        snap_box metal1 [expr {$x - $half}] [dict get $row bar_y1] [expr {$x + $half}] $py2
    }
}

# Lower and upper edge of a bar on the track or over the VDD rail.
proc pumpcells::lv_bar_span {row where} {
    variable lv_rule
    if {$where eq "top"} {
        set y [expr {([dict get $row ntap_y1] + [dict get $row ntap_y2]) / 2.0}]
        return [list [snap [expr {$y - $lv_rule(bar) / 2.0}]] [snap [expr {$y + $lv_rule(bar) / 2.0}]]]
    }
    return [list [dict get $row bar_y1] [dict get $row bar_y2]]
}

proc pumpcells::lv_bar {layer x1 x2 row {where track}} {
    lassign [lv_bar_span $row $where] y1 y2
    snap_box $layer $x1 $y1 $x2 $y2
}

proc pumpcells::lv_track_y {row} {
    return [snap [expr {([dict get $row bar_y1] + [dict get $row bar_y2]) / 2.0}]]
}

# Via1 on the track, joining a Metal2 drain bar to a Metal1 gate bar.
proc pumpcells::lv_track_via {x row} {
    variable lv_rule
    set y [lv_track_y $row]
    set via $lv_rule(via_half)
    snap_box via1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
}

# Rails with their ties and the n-well over the PMOS, across the whole width.
# The ties stop short of the cell's sides by the well's enclosure of a tie,
# so that cells abut.
proc pumpcells::lv_rails {width row} {
    variable rule
    variable lv_rule
    set inset $lv_rule(nwell_tie)
    set c $rule(cont_activ)
    foreach {diff cont y1 y2} [list \
            psd psc [dict get $row ptap_y1] [dict get $row ptap_y2] \
            nsd nsc [dict get $row ntap_y1] [dict get $row ntap_y2]] {
        snap_box $diff $inset $y1 [expr {$width - $inset}] $y2
        snap_box $cont [expr {$inset + $c}] [expr {$y1 + $c}] [expr {$width - $inset - $c}] [expr {$y2 - $c}]
        snap_box metal1 0 $y1 $width $y2
    }
    snap_box nwell 0 [dict get $row nwell_y1] $width [dict get $row top_y]
}

# Labels of the rails on their bare Metal1, left of the tie contacts.
proc pumpcells::lv_rail_pins {row} {
    variable lv_rule
    set x [snap [expr {$lv_rule(nwell_tie) / 2.0}]]
    pin VSS metal1 $x [snap [expr {([dict get $row ptap_y1] + [dict get $row ptap_y2]) / 2.0}]]
    pin VDD metal1 $x [snap [expr {([dict get $row ntap_y1] + [dict get $row ntap_y2]) / 2.0}]]
}

proc pumpcells::grid_up {x} {
    variable grid
    return [fmt [expr {$grid * ceil($x / $grid - 1e-6)}]]
}

# Draws every device cell of a schematic and returns their geometry by name.
proc pumpcells::lv_device_cells {devices outdir} {
    set geometry [dict create]
    dict for {name device} $devices {
        dict set geometry $name [lv_device_cell $device $outdir]
    }
    return $geometry
}

# ==============================================================================
# lv_delay
# ==============================================================================

# Stage i's NMOS and PMOS share one gate centre. A node's drains meet on a
# Metal2 bar on the track, which a Via1 joins to the Metal1 bar of the next
# gates; the via sits right of the stage's own gate stub and the next
# stage's drains keep the Metal2 space to it.
proc pumpcells::lv_delay {params outdir} {
    variable lv_rule
    variable lv_drawn
    set cell [lv_delay_name $params]
    set devices [lv_devices [lv_delay_netlist $params]]
    set stages [dict get $params stages]
    set row [lv_row]
    addpath $outdir

    set geometry [lv_device_cells $devices $outdir]

    fresh_cell $cell
    set via_clear [expr {$lv_rule(m1_half) + $lv_rule(m1_space) + $lv_rule(via_pad)}]
    set next_n $lv_rule(edge_ndiff)
    set next_p $lv_rule(nwell_diff)
    set bar_end ""
    set node_list {}
    set bars [dict create]
    set gates [dict create]
    set nodes [dict create]

    for {set i 1} {$i <= $stages} {incr i} {
        set n [dict get $devices XN$i]
        set p [dict get $devices XP$i]
        set input [dict get $n g]
        set node [dict get $n d]
        dict set bars $node track
        lassign [lv_extent [dict get $geometry XN$i]] nleft nright ndrain
        lassign [lv_extent [dict get $geometry XP$i]] pleft pright pdrain
        set x [expr {max($next_n - $nleft, $next_p - $pleft)}]

        # Metal2 space from the previous node's bar
        if {$bar_end ne ""} {
            set first [expr {min($ndrain, $pdrain) - $lv_rule(m2_half)}]
            set x [expr {max($x, $bar_end + $lv_rule(m2_space) - $first)}]
        }
        set x [grid_up $x]

        set placed_n [lv_place [dict get $geometry XN$i] $x $row]
        set placed_p [lv_place [dict get $geometry XP$i] $x $row]
        lv_gate_stub $placed_n $row
        lv_gate_stub $placed_p $row
        dict lappend gates $input $x
        set columns [lv_columns $placed_n VSS $node $bars $row]
        dict for {net xs} [lv_columns $placed_p VDD $node $bars $row] {
            dict lappend columns $net {*}$xs
        }
        set next_n [expr {[lindex [dict get $placed_n diff] 2] + $lv_rule(act_space)}]
        set next_p [expr {[lindex [dict get $placed_p diff] 2] + $lv_rule(act_space)}]

        # gate load on the stage's output
        if {[dict exists $devices XC$i]} {
            set load [dict get $geometry XC$i]
            lassign [lv_extent $load] cleft cright cdrain
            set xc [grid_up [expr {$next_p - $cleft}]]
            set placed_c [lv_place $load $xc $row]
            lv_gate_stub $placed_c $row
            lv_columns $placed_c VDD VDD $bars $row
            dict lappend gates $node $xc
            set next_p [expr {[lindex [dict get $placed_c diff] 2] + $lv_rule(act_space)}]
        }

        set drains [lsort -real [dict get $columns $node]]
        set via [snap [expr {$x + $via_clear}]]
        set bar_end [expr {max([lindex $drains end] + $lv_rule(m2_half), $via + $lv_rule(via_pad))}]
        dict set nodes $node [dict create drains $drains via $via bar_end $bar_end]
        lappend node_list $node
    }

    # bars and vias of every node, Metal1 gate bar of the input
    foreach node $node_list {
        dict with nodes $node {}
        lv_bar metal2 [expr {[lindex $drains 0] - $lv_rule(m2_half)}] $bar_end $row
        if {[dict exists $gates $node]} {
            set far [tcl::mathfunc::max {*}[dict get $gates $node]]
            lv_bar metal1 [expr {$via - $lv_rule(via_pad)}] [expr {$far + $lv_rule(m1_half)}] $row
            lv_track_via $via $row
        }
    }

    set out [dict get $nodes OUT]
    set width [grid_up [expr {max($next_n - $lv_rule(act_space) + $lv_rule(edge_ndiff),
        $next_p - $lv_rule(act_space) + $lv_rule(nwell_diff),
        [dict get $out bar_end] + $lv_rule(edge_metal))}]]
    lv_rails $width $row

    # pins
    set track [lv_track_y $row]
    set in_x [lindex [dict get $gates IN] 0]
    pin IN metal1 $in_x $track
    pin OUT metal2 [lindex [dict get $out drains] 0] $track
    lv_rail_pins $row

    save_cell $cell $outdir
    dict set lv_drawn [list [file normalize $outdir] $cell] \
        [dict create width $width in $in_x out_via [dict get $out via]]
    return $cell
}

# ==============================================================================
# lv_nor2
# ==============================================================================

# NA under PA on input A, NB under PB on input B. Y meets on the track; the
# node between the series PMOS runs on Metal2 over the VDD rail.
proc pumpcells::lv_nor2 {params outdir} {
    variable lv_rule
    variable lv_drawn
    set cell [lv_nor2_name $params]
    set devices [lv_devices [lv_nor2_netlist $params]]
    set row [lv_row]
    addpath $outdir

    set geometry [lv_device_cells $devices $outdir]

    fresh_cell $cell
    set bars [dict create Y track S top]
    set next_n $lv_rule(edge_ndiff)
    set next_p $lv_rule(nwell_diff)
    set columns [dict create]
    set inputs [dict create]
    foreach {input nmos pmos} {A XNA XPA B XNB XPB} {
        lassign [lv_extent [dict get $geometry $nmos]] nleft nright ndrain
        lassign [lv_extent [dict get $geometry $pmos]] pleft pright pdrain
        set x [grid_up [expr {max($next_n - $nleft, $next_p - $pleft)}]]
        set placed_n [lv_place [dict get $geometry $nmos] $x $row]
        set placed_p [lv_place [dict get $geometry $pmos] $x $row]
        lv_gate_stub $placed_n $row
        lv_gate_stub $placed_p $row
        dict set inputs $input $x
        foreach {placed name} [list $placed_n $nmos $placed_p $pmos] {
            set device [dict get $devices $name]
            dict for {net xs} [lv_columns $placed [dict get $device s] [dict get $device d] $bars $row] {
                dict lappend columns $net {*}$xs
            }
        }
        set next_n [expr {[lindex [dict get $placed_n diff] 2] + $lv_rule(act_space)}]
        set next_p [expr {[lindex [dict get $placed_p diff] 2] + $lv_rule(act_space)}]
    }

    set width [expr {max($next_n - $lv_rule(act_space) + $lv_rule(edge_ndiff),
        $next_p - $lv_rule(act_space) + $lv_rule(nwell_diff))}]
    foreach net {Y S} {
        set xs [lsort -real [dict get $columns $net]]
        set x1 [expr {[lindex $xs 0] - $lv_rule(m2_half)}]
        set x2 [expr {[lindex $xs end] + $lv_rule(m2_half)}]
        lv_bar metal2 $x1 $x2 $row [dict get $bars $net]
        set width [expr {max($width, $x2 + $lv_rule(edge_metal))}]
    }
    set width [grid_up $width]
    lv_rails $width $row

    # pins
    set track [lv_track_y $row]
    pin A metal1 [dict get $inputs A] $track
    pin B metal1 [dict get $inputs B] $track
    pin Y metal2 [lindex [lsort -real [dict get $columns Y]] 0] $track
    lv_rail_pins $row

    save_cell $cell $outdir
    dict set lv_drawn [list [file normalize $outdir] $cell] [dict create width $width \
        a [dict get $inputs A] b [dict get $inputs B] y [lindex [lsort -real [dict get $columns Y]] 0]]
    return $cell
}

# ==============================================================================
# lv_delay_nor
# ==============================================================================

# The NOR abuts the delay cell on its right, rails and wells joined by
# abutment. A Via1 on the delay's output bar and a Metal1 bar on the track
# carry OUT to the NOR's input A.
proc pumpcells::lv_delay_nor {params outdir} {
    variable lv_rule
    variable lv_drawn
    set cell [lv_delay_nor_name $params]
    set row [lv_row]
    addpath $outdir

    set folder [file normalize $outdir]
    set outlines {}
    foreach {primitive child} [list lv_delay $params lv_nor2 [dict create drive [dict get $params drive]]] {
        set name [cell_name $primitive $child]
        if {![dict exists $lv_drawn [list $folder $name]]} {
            $primitive $child $outdir
        }
        lappend outlines $name [dict get $lv_drawn [list $folder $name]]
    }
    lassign $outlines delay left nor right
    set x0 [dict get $left width]

    fresh_cell $cell
    place $delay 0 0
    place $nor $x0 0

    set via [dict get $left out_via]
    set a [expr {$x0 + [dict get $right a]}]
    lv_track_via $via $row
    lv_bar metal1 [expr {$via - $lv_rule(via_pad)}] [expr {$a + $lv_rule(m1_half)}] $row

    # Pins lie on the children's metal, so the same metal is painted here
    # under each label.
    set track [lv_track_y $row]
    set in [dict get $left in]
    set b [expr {$x0 + [dict get $right b]}]
    set y [expr {$x0 + [dict get $right y]}]
    foreach {name layer half x} [list IN metal1 $lv_rule(m1_half) $in \
            B metal1 $lv_rule(m1_half) $b Y metal2 $lv_rule(m2_half) $y] {
        lv_bar $layer [expr {$x - $half}] [expr {$x + $half}] $row
        pin $name $layer $x $track
    }
    pin OUT metal1 [snap [expr {($via + $a) / 2.0}]] $track
    set tie $lv_rule(nwell_tie)
    snap_box metal1 0 [dict get $row ptap_y1] $tie [dict get $row ptap_y2]
    snap_box metal1 0 [dict get $row ntap_y1] $tie [dict get $row ntap_y2]
    lv_rail_pins $row

    save_cell $cell $outdir
    return $cell
}
