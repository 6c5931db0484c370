# ------------------------------------------------------------------------------
# pump_stage.tcl   pump stage layout placed from its description
# ------------------------------------------------------------------------------

namespace eval pumpstage {

    # The stage is laid out in rows of devices under C_k. Every pin is
    # brought to Metal3 and runs up or down, toward the rows that share its
    # net, to a Metal4 track in the channel beside its row. Tracks of one
    # net in different channels meet on a Metal3 spine left of the guard
    # ring, and the spines of ports run on to the top or bottom edge.
    variable rule
    array set rule {
        device_gap    2.50
        well_gap      1.00
        ring_gap      2.00
        channel_gap   0.80
        track_pitch   1.00
        track_width   0.30
        track_least   0.60
        spine_pitch   1.00
        via_half      0.10
        pad_half      0.20
        strap_rise    0.60
        strap_reach   1.60
        access_pitch  0.60
        end_gap       0.40
        island_gap    1.00
        edge_margin   1.50
        edge_pitch    2.00
        tm1_half      0.82
        via5_half     0.31
    }

    # Nets by how much their capacitance costs, chain nets first. Their
    # spines lie nearest the devices and their tracks nearest the rows. LO,
    # OPREV and O keep this order from left to right, so that the edge stubs
    # of the left side clear the tracks that leave to the right.
    variable priority {A O OPREV LO G2 G1 X}

    # Rows of instances, bottom to top. The pairs that pull the PMOS gates
    # lie in the row under the PMOS, so that G1 and G2 stay in the channel
    # between the two rows.
    variable floorplan {
        {XMN XNX}
        {XPD1 XPD2 XHLD2}
        {XMP1 XPU2 XPU1 XMP2 XRS XPXO XPX}
    }

    # layers whose pieces make up one wire of Metal1 or Metal2
    variable joined_layers {
        metal1 {metal1 via1 pc hvpsc hvnsc hvpdc hvndc}
        metal2 {metal2 via1 via2}
    }

    # set while the accesses are only counted, so that nothing is painted
    variable dry 0

    # ports brought to the top edge; every other port leaves at the bottom,
    # toward the sequencer strip
    variable top_ports {A TAP PRE MID}
}

# ==============================================================================
# Description and primitives
# ==============================================================================

# Cell name of a primitive back to its family and parameters.
proc pumpstage::primitive_of {cell} {
    set word {([0-9]+(?:p[0-9]+)?)}
    if {[regexp "^(hv_switch_pair|hv_pmos_welltied)_w${word}_l${word}_f(\[0-9\]+)\$" $cell -> family w l nf]} {
        set params [list w [string map {p .} $w] l [string map {p .} $l] nf $nf]
    } elseif {[regexp "^cmim_array_w${word}_l${word}_r(\[0-9\]+)_c(\[0-9\]+)\$" $cell -> w l rows cols]} {
        set family cmim_array
        set params [list w [string map {p .} $w] l [string map {p .} $l] rows $rows cols $cols]
    } else {
        error "pump_stage: $cell is no switch pair, well-tied PMOS or cmim array"
    }
    if {[pumpcells::cell_name $family $params] ne $cell} {
        error "pump_stage: $cell does not name its own parameters"
    }
    return [list $family $params]
}

# The text of a file, or an error that names it as what.
proc pumpstage::read_text {path what} {
    if {![file isfile $path]} {
        error "cannot read $what"
    }
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

# Ports of the primitive that a cell name gives.
proc pumpstage::primitive_pins {cell} {
    lassign [primitive_of $cell] family params
    return [dict get [pumpcells::netlist $family $params] ports]
}

# Reads a stage description with the checks of the schematic writer, each
# instance's pins checked against the primitive's own ports. No xschem
# symbol is needed, so a resized stage can be drawn before its symbols
# exist.
proc pumpstage::read_description {path} {
    if {[catch {schematics::read_description $path {} pumpstage::primitive_pins} design]} {
        error "pump_stage: $design"
    }
    return $design
}

# Rects by layer, labels and subcell boxes of a saved cell, in um.
proc pumpstage::read_mag {path} {
    set text [read_text $path "layout $path"]
    set unit 0.01
    set layer ""
    set rects {}
    set labels {}
    set boxes {}
    set transform {1 0 0 0 1 0}
    foreach line [split $text \n] {
        if {[regexp {^magscale ([0-9]+) ([0-9]+)} $line -> num den]} {
            set unit [expr {0.01 * $num / double($den)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer ne "checkpaint"} {
                dict lappend rects $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $unit}}]
            }
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ (\S+)} $line -> on x y name]} {
            dict set labels $name [list $on [expr {$x * $unit}] [expr {$y * $unit}]]
        } elseif {[regexp {^transform (.*)} $line -> transform]} {
        } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lassign $transform a b c d e f
            set xs [list [expr {$a * $x1 + $b * $y1 + $c}] [expr {$a * $x2 + $b * $y2 + $c}]]
            set ys [list [expr {$d * $x1 + $e * $y1 + $f}] [expr {$d * $x2 + $e * $y2 + $f}]]
            lappend boxes [lmap v [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {expr {$v * $unit}}]
        }
    }
    set all $boxes
    dict for {layer list} $rects {
        lappend all {*}$list
    }
    if {[llength $all] == 0} {
        error "pump_stage: $path holds no geometry"
    }
    set bbox [lindex $all 0]
    foreach r $all {
        lassign $bbox x1 y1 x2 y2
        lassign $r a b c d
        set bbox [list [expr {min($x1, $a)}] [expr {min($y1, $b)}] [expr {max($x2, $c)}] [expr {max($y2, $d)}]]
    }
    return [dict create rects $rects labels $labels bbox $bbox]
}

# The extent of the metal under a label. Magic stores a wire in pieces,
# cut where a contact replaces its metal, so the pieces of the label's
# layer and of the contacts on it that touch are joined first.
proc pumpstage::pin_rect {geo pin} {
    variable joined_layers
    if {![dict exists $geo labels $pin]} {
        error "pump_stage: no label $pin"
    }
    lassign [dict get $geo labels $pin] layer x y
    set pieces {}
    foreach name [dict get $joined_layers $layer] {
        if {[dict exists $geo rects $name]} {
            lappend pieces {*}[dict get $geo rects $name]
        }
    }
    set found {}
    set rest {}
    foreach r $pieces {
        lassign $r x1 y1 x2 y2
        if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {
            lappend found $r
        } else {
            lappend rest $r
        }
    }
    if {[llength $found] == 0} {
        error "pump_stage: label $pin lies on no $layer"
    }
    set grown 1
    while {$grown} {
        set grown 0
        set left {}
        foreach r $rest {
            lassign $r a b c d
            set touch 0
            foreach f $found {
                lassign $f x1 y1 x2 y2
                if {$a <= $x2 + 1e-6 && $c >= $x1 - 1e-6 && $b <= $y2 + 1e-6 && $d >= $y1 - 1e-6} {
                    set touch 1
                    break
                }
            }
            if {$touch} {
                lappend found $r
                set grown 1
            } else {
                lappend left $r
            }
        }
        set rest $left
    }
    set box [lindex $found 0]
    foreach r $found {
        lassign $box x1 y1 x2 y2
        lassign $r a b c d
        set box [list [expr {min($x1, $a)}] [expr {min($y1, $b)}] [expr {max($x2, $c)}] [expr {max($y2, $d)}]]
    }
    return $box
}

# ==============================================================================
# Geometry helpers
# ==============================================================================

proc pumpstage::snap {value} {
    return [expr {0.005 * round($value / 0.005)}]
}

proc pumpstage::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc pumpstage::square {layer x y half} {
    pumpcells::paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pumpstage::center {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc pumpstage::place_named {name cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc pumpstage::put_label {name layer x1 y1 x2 y2 {port 0}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    ::magic::label $name c $layer
    if {$port} {
        port make
    }
}

# ==============================================================================
# Pin access
# ==============================================================================

# An access is a dict: the net, the height y of the pin, the layer it is
# reached from (m1 through a via stack, or m2), the places xs that a Metal3
# line may leave from, in order of preference, the direction it would take
# when its net is in no other row, and for a gate strap the strap itself,
# to which a Metal1 jog is drawn once the place is chosen.
proc pumpstage::access {net y from xs default {strap ""}} {
    return [dict create net $net y $y from $from xs $xs default $default strap $strap]
}

# Places along a bus, from one end, at the Metal3 pitch.
proc pumpstage::along {bus end} {
    variable rule
    lassign $bus x1 y1 x2 y2
    set places {}
    for {set x [expr {$x1 + 0.25}]} {$x <= $x2 - 0.25 + 1e-6} {set x [expr {$x + $rule(access_pitch) / 2.0}]} {
        lappend places [snap $x]
    }
    return [expr {$end eq "left" ? $places : [lreverse $places]}]
}

proc pumpstage::strap_access {strap net} {
    variable rule
    lassign $strap x1 y1 x2 y2
    set yp [snap [expr {$y2 + $rule(strap_rise) + $rule(pad_half)}]]
    set middle [expr {($x1 + $x2) / 2.0}]
    set xs {}
    for {set x [expr {$x1 - $rule(strap_reach)}]} {$x <= $x2 + $rule(strap_reach) + 1e-6} {set x [expr {$x + $rule(access_pitch) / 2.0}]} {
        lappend xs [snap $x]
    }
    set xs [lsort -command [list apply {{middle a b} {
        expr {abs($a - $middle) < abs($b - $middle) ? -1 : (abs($a - $middle) > abs($b - $middle) ? 1 : 0)}
    }} $middle] $xs]
    return [access $net $yp m1 $xs up $strap]
}

# The Metal1 from a strap up to its pad, with a jog where the pad lies
# beyond the strap's end.
proc pumpstage::strap_jog {strap x y} {
    variable rule
    lassign $strap x1 y1 x2 y2
    set half $rule(pad_half)
    if {$x + $half > $x2} {
        pumpcells::paint_box metal1 [expr {$x2 - 0.30}] $y1 $x2 [expr {$y + $half}]
        pumpcells::paint_box metal1 [expr {$x2 - 0.30}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    } elseif {$x - $half < $x1} {
        pumpcells::paint_box metal1 $x1 $y1 [expr {$x1 + 0.30}] [expr {$y + $half}]
        pumpcells::paint_box metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x1 + 0.30}] [expr {$y + $half}]
    } else {
        pumpcells::paint_box metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Joins a tie's Metal1 strip to a bus beside it on Metal2.
proc pumpstage::join_tie {tie bus} {
    variable rule
    variable dry
    if {$dry} return
    lassign $tie tx1 ty1 tx2 ty2
    lassign $bus bx1 by1 bx2 by2
    lassign [center $tie] xc
    set yc [expr {($by1 + $by2) / 2.0}]
    if {$tx2 < $bx1} {
        pumpcells::paint_box metal2 $tx1 $by1 $bx1 $by2
    } else {
        pumpcells::paint_box metal2 $bx2 $by1 $tx2 $by2
    }
    square via1 $xc $yc $rule(via_half)
}

proc pumpstage::tie_access {tie bus net} {
    lassign [center $tie] xc
    lassign [center $bus] -> yc
    return [access $net $yc m1 [list $xc] down]
}

proc pumpstage::hv_pmos_welltied_access {geo pins dx dy} {
    foreach pin {D S G W} {
        set r($pin) [shift [pin_rect $geo $pin] $dx $dy]
    }
    set list {}
    lappend list [access [dict get $pins D] [lindex [center $r(D)] 1] m2 [along $r(D) left] up]
    lappend list [access [dict get $pins S] [lindex [center $r(S)] 1] m2 [along $r(S) right] down]
    lappend list [strap_access $r(G) [dict get $pins G]]
    if {[dict get $pins W] eq [dict get $pins S]} {
        join_tie $r(W) $r(S)
    } elseif {[dict get $pins W] eq [dict get $pins D]} {
        join_tie $r(W) $r(D)
    } else {
        lappend list [tie_access $r(W) $r(S) [dict get $pins W]]
    }
    return $list
}

proc pumpstage::hv_switch_pair_access {geo pins dx dy} {
    variable rule
    foreach pin {MID BOT TOP G2 G3 ISO VSS} {
        set r($pin) [shift [pin_rect $geo $pin] $dx $dy]
    }
    lassign [dict get $geo labels MID] -> xm
    set xm [expr {$xm + $dx}]
    set list {}
    set places {}
    foreach step {0 1 -1 2 -2 3 -3} {
        set x [expr {$xm + $step * $rule(access_pitch) / 2.0}]
        if {$x > [lindex $r(MID) 0] + 0.25 && $x < [lindex $r(MID) 2] - 0.25} {
            lappend places [snap $x]
        }
    }
    lappend list [access [dict get $pins MID] [lindex [center $r(MID)] 1] m2 $places up]
    lappend list [access [dict get $pins BOT] [lindex [center $r(BOT)] 1] m2 [along $r(BOT) left] down]
    lappend list [access [dict get $pins TOP] [lindex [center $r(TOP)] 1] m2 [along $r(TOP) left] down]
    lappend list [strap_access $r(G2) [dict get $pins G2]]
    lappend list [strap_access $r(G3) [dict get $pins G3]]
    mark_net [dict get $pins MID] $r(MID) [expr {$xm + 0.5}]
    if {[dict get $pins ISO] eq [dict get $pins MID]} {
        join_tie $r(ISO) $r(MID)
    } else {
        lappend list [tie_access $r(ISO) $r(TOP) [dict get $pins ISO]]
    }
    if {[dict get $pins VSS] eq [dict get $pins BOT]} {
        join_tie $r(VSS) $r(BOT)
    } else {
        lappend list [tie_access $r(VSS) $r(BOT) [dict get $pins VSS]]
    }
    return $list
}

# A plain label on a bus of a subcell, over a patch of the bus's metal in
# this cell, so that the net keeps its name where it reaches no spine.
proc pumpstage::mark_net {net bus x} {
    variable dry
    if {$dry} return
    lassign $bus x1 y1 x2 y2
    if {$x + 0.1 > $x2} {
        set x [expr {$x2 - 0.1}]
    }
    set y [expr {($y1 + $y2) / 2.0}]
    put_label $net metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    square metal2 $x $y 0.1
}

# Draws a via stack from the access's layer to Metal3.
proc pumpstage::stack {from x y} {
    variable rule
    if {$from eq "m1"} {
        square via1 $x $y $rule(via_half)
        square metal2 $x $y $rule(pad_half)
    }
    square via2 $x $y $rule(via_half)
}

proc pumpstage::vertical {layer x y1 y2} {
    variable rule
    set half [expr {$rule(track_width) / 2.0}]
    pumpcells::paint_box $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc pumpstage::horizontal {layer x1 x2 y} {
    variable rule
    set half [expr {$rule(track_width) / 2.0}]
    pumpcells::paint_box $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# A Metal3 line may not run beside one of another net closer than the
# pitch, nor end closer than end_gap to one in its own column.
proc pumpstage::clear_of {lines net x y1 y2} {
    variable rule
    foreach line $lines {
        lassign $line lx ly1 ly2 lnet
        if {$lnet ne $net && abs($lx - $x) < $rule(access_pitch) - 1e-6 &&
                min($y2, $ly2) > max($y1, $ly1) - $rule(end_gap)} {
            return 0
        }
    }
    return 1
}

# Height of C_k over the rows. Its bottom plate couples most to Metal4 just
# below it, so it lies where the fewest track lengths run under it.
proc pumpstage::cap_height {reach track_y x1 width height low high} {
    set best ""
    set least 1e9
    set top [expr {max($low, $high - $height)}]
    for {set y $low} {$y <= $top + 1e-6} {set y [expr {$y + 0.5}]} {
        set under 0.0
        dict for {key xs} $reach {
            set ty [dict get $track_y $key]
            if {$ty < $y || $ty > $y + $height} continue
            set a [expr {max([tcl::mathfunc::min {*}$xs], $x1)}]
            set b [expr {min([tcl::mathfunc::max {*}$xs], $x1 + $width)}]
            set under [expr {$under + max(0.0, $b - $a)}]
        }
        if {$under < $least - 1e-6} {
            set least $under
            set best $y
        }
    }
    return [snap $best]
}

# Heights at which the plates of C_k are brought out: each within one row of
# MIM units, so that the TopMetal1 tab keeps MIM.e to the unit edges, clear
# of every Metal4 track at the spines, and apart from each other.
proc pumpstage::tab_places {params y0 tracks} {
    variable rule
    set geometry [pumpcells::cmim_geometry $params]
    set half [expr {[dict get $params l] / 2.0}]
    set places {}
    for {set r 0} {$r < [dict get $params rows]} {incr r} {
        set yc [expr {$y0 + [dict get $geometry y0] + $r * [dict get $geometry pitch_y]}]
        set u1 [expr {$yc - $half}]
        set u2 [expr {$yc + $half}]
        for {set y [expr {$u1 + $rule(tm1_half) + 0.6}]} {$y <= $u2 - $rule(tm1_half) - 0.6} {set y [expr {$y + 0.1}]} {
            set y [snap $y]
            set clear 1
            foreach t $tracks {
                if {abs($t - $y) < 1.0} {set clear 0; break}
            }
            foreach p $places {
                if {abs($p - $y) < 3.0} {set clear 0; break}
            }
            if {$clear} {
                lappend places $y
                break
            }
        }
        if {[llength $places] == 2} {
            return $places
        }
    }
    error "pump_stage: no two heights clear of the tracks to bring out the plates of C_k"
}

# ==============================================================================
# Stage
# ==============================================================================

proc pumpstage::by_priority {nets} {
    variable priority
    set nets [lsort -unique $nets]
    set first [lmap net $priority {if {$net ni $nets} continue; set net}]
    return [concat $first [lmap net $nets {if {$net in $priority} continue; set net}]]
}

# Gap between two devices of a row: wells of PMOS on one net may lie as
# close as NW.b allows, every other pair keeps NW.b1 and NBL.c.
proc pumpstage::device_gap {left right} {
    variable rule
    if {$left ne "" && [dict get $left family] eq "hv_pmos_welltied" &&
            [dict get $right family] eq "hv_pmos_welltied" &&
            [dict get $left pins W] eq [dict get $right pins W]} {
        return $rule(well_gap)
    }
    return $rule(device_gap)
}

# Rows of the floorplan, bottom to top, each packed from the left.
proc pumpstage::floorplan_rows {devices} {
    variable floorplan
    set by_name {}
    foreach device $devices {
        dict set by_name [dict get $device name] $device
    }
    set named [concat {*}$floorplan]
    foreach name [dict keys $by_name] {
        if {[llength [lsearch -all -exact $named $name]] != 1} {
            error "pump_stage: the floorplan places $name [llength [lsearch -all -exact $named $name]] times"
        }
    }
    foreach name $named {
        if {![dict exists $by_name $name]} {
            error "pump_stage: the floorplan places $name, which the description does not list"
        }
    }
    set rows {}
    foreach names $floorplan {
        set row {}
        set width 0.0
        set last ""
        foreach name $names {
            set device [dict get $by_name $name]
            lassign [dict get $device geo bbox] x1 y1 x2 y2
            if {[llength $row]} {
                set width [expr {$width + [device_gap $last $device]}]
            }
            dict set device x [snap [expr {$width - $x1}]]
            set width [expr {$width + $x2 - $x1}]
            lappend row $device
            set last $device
        }
        lappend rows $row
    }
    return $rows
}

# Accesses of the devices of a row placed at height y, with the row index.
proc pumpstage::row_access {row index x0 y local} {
    set list {}
    foreach device $row {
        set x [expr {$x0 + [dict get $device x]}]
        foreach a [pumpstage::[dict get $device family]_access [dict get $device geo] [dict get $device pins] $x $y] {
            if {[dict get $a net] ni $local} {
                dict set a row $index
                lappend list $a
            }
        }
    }
    return $list
}

# Draws the stage. Where the Metal3 lines find no room, as a narrow MP2 can
# cause, the top row is shifted against the others, then the PMOS are
# spread wider, until one placement routes.
proc pumpstage::draw {description outdir} {
    variable rule
    set closest $rule(well_gap)
    foreach gap [list $closest [expr {$closest + 1.5}] $rule(device_gap)] {
        foreach shift {0.0 0.3 0.6 0.9 1.2 1.5 2.0 2.5 3.0} {
            set rule(well_gap) $gap
            set code [catch {draw_once $description $outdir $shift} result options]
            set rule(well_gap) $closest
            if {$code == 0} {
                return $result
            }
            if {![string match "*no clear place*" $result]} {
                return -options $options $result
            }
        }
    }
    return -options $options $result
}

proc pumpstage::draw_once {description outdir shift} {
    variable rule
    variable priority
    variable top_ports
    variable dry

    set design [read_description $description]
    set cell [dict get $design cell]
    set ports [dict keys [dict get $design ports]]
    addpath $outdir

    # primitives, drawn again at the sizes that the description lists
    set devices {}
    set cap ""
    foreach instance [dict get $design instances] {
        lassign $instance name child pins
        lassign [primitive_of $child] family params
        # A primitive already drawn into the folder is used as it is, so
        # that the stage leaves the primitives' own views unchanged.
        if {![info exists drawn($child)] && ![file exists [file join $outdir $child.mag]]} {
            pumpcells::$family $params $outdir
            set drawn($child) 1
        }
        set geo [read_mag [file join $outdir $child.mag]]
        set entry [dict create name $name cell $child family $family params $params pins $pins geo $geo]
        if {$family eq "cmim_array"} {
            if {$cap ne ""} {
                error "pump_stage: a second capacitor $name"
            }
            set cap $entry
        } else {
            lappend devices $entry
        }
    }
    if {$cap eq ""} {
        error "pump_stage: the description holds no cmim array"
    }
    lassign [dict get $cap geo bbox] -> -> cap_w cap_h
    set cap_pins [dict get $cap pins]
    set rows [floorplan_rows $devices]
    set count [llength $rows]

    # nets that never leave one device need no track
    set users {}
    foreach device [concat $devices [list $cap]] {
        foreach net [lsort -unique [dict values [dict get $device pins]]] {
            dict incr users $net
        }
    }
    set local {}
    dict for {net users_of} $users {
        if {$users_of == 1 && $net ni $ports} {
            lappend local $net
        }
    }

    # ----------------------------------------------------------------------
    # channels: a pin runs toward the rows that share its net
    # ----------------------------------------------------------------------
    set dry 1
    set trial {}
    set index 0
    foreach row $rows {
        incr index
        lappend trial {*}[row_access $row $index 0.0 0.0 $local]
    }
    set dry 0
    set rows_of {}
    foreach a $trial {
        dict lappend rows_of [dict get $a net] [dict get $a row]
    }
    set below {}
    set above {}
    foreach a $trial {
        set net [dict get $a net]
        set r [dict get $a row]
        set others [lsort -unique [dict get $rows_of $net]]
        if {[lindex $others end] > $r} {
            set dir up
        } elseif {[lindex $others 0] < $r} {
            set dir down
        } else {
            set dir [dict get $a default]
        }
        if {$dir eq "up"} {
            dict lappend below $r $net
        } else {
            dict lappend above [expr {$r - 1}] $net
        }
    }
    # the guard ring's tap comes up into the lowest channel
    dict lappend below 0 VSS

    set channels {}
    set channels_of {}
    for {set c 0} {$c <= $count} {incr c} {
        set from_below [expr {[dict exists $below $c] ? [lsort -unique [dict get $below $c]] : {}}]
        set from_above [expr {[dict exists $above $c] ? [lsort -unique [dict get $above $c]] : {}}]
        set both [lmap net $from_below {if {$net ni $from_above} continue; set net}]
        set order [concat \
            [by_priority [lmap net $from_below {if {$net in $both} continue; set net}]] \
            [by_priority $both] \
            [by_priority [lmap net $from_above {if {$net in $both} continue; set net}]]]
        dict set channels $c $order
        foreach net $order {
            dict incr channels_of $net
        }
    }

    # spines left of the ring, the costliest nearest the devices
    set spines {}
    foreach net [concat $priority [lsort [dict keys $channels_of]]] {
        if {$net in $spines || ![dict exists $channels_of $net]} continue
        if {$net in $ports || $net in [dict values $cap_pins] || [dict get $channels_of $net] > 1} {
            lappend spines $net
        }
    }
    set spines [lreverse $spines]
    set spine_x {}
    set x $rule(spine_pitch)
    foreach net $spines {
        dict set spine_x $net $x
        set x [expr {$x + $rule(spine_pitch)}]
    }
    set ring_x1 [snap [expr {$x + $rule(edge_margin)}]]
    set x_dev [snap [expr {$ring_x1 + $rule(ring_gap)}]]
    set ring_y1 [snap [expr {$rule(edge_margin) + $rule(channel_gap)}]]

    # ----------------------------------------------------------------------
    # rows and channels stacked from the bottom, devices placed
    # ----------------------------------------------------------------------
    file delete [file join $outdir $cell.mag]
    pumpcells::fresh_cell $cell
    set track_y {}
    set y [expr {$ring_y1 + $rule(channel_gap)}]
    set access {}
    for {set c 0} {$c <= $count} {incr c} {
        set i 0
        foreach net [dict get $channels $c] {
            dict set track_y "$c $net" [snap [expr {$y + $rule(channel_gap) + $i * $rule(track_pitch) + $rule(track_width) / 2.0}]]
            incr i
        }
        set y [expr {$y + 2 * $rule(channel_gap) + $i * $rule(track_pitch)}]
        if {$c == $count} break

        set row [lindex $rows $c]
        set bottom 1e9
        set top -1e9
        foreach device $row {
            lassign [dict get $device geo bbox] x1 y1 x2 y2
            set bottom [expr {min($bottom, $y1)}]
            set top [expr {max($top, $y2)}]
        }
        set y_row [snap [expr {$y - $bottom}]]
        set x_row [expr {$c == $count - 1 ? $x_dev + $shift : $x_dev}]
        foreach device $row {
            place_named [dict get $device name] [dict get $device cell] [expr {$x_row + [dict get $device x]}] $y_row
        }
        set placed [row_access $row [expr {$c + 1}] $x_row $y_row $local]
        foreach a $placed {
            set top [expr {max($top, [dict get $a y] - $y_row + $rule(pad_half))}]
        }
        lappend access {*}$placed
        set y [expr {$y_row + $top}]
    }
    set rows_top $y

    # ----------------------------------------------------------------------
    # Metal3 from each pin to its track, each placed clear of the others
    # ----------------------------------------------------------------------
    set tap [access VSS [expr {$ring_y1 - 0.16}] m1 {} up]
    for {set k 0} {$k < 6} {incr k} {
        dict lappend tap xs [snap [expr {$ring_x1 + $rule(ring_gap) / 2.0 + $k * $rule(access_pitch)}]]
    }
    dict set tap row 0
    set lines {}
    set reach {}
    set x_max 0.0
    # the fixed places first, then those that can move
    set ordered [lsort -command {apply {{a b} {
        expr {[llength [dict get $a xs]] - [llength [dict get $b xs]]}
    }}} [concat [list $tap] $access]]
    foreach a $ordered {
        set net [dict get $a net]
        set r [dict get $a row]
        set ay [dict get $a y]
        if {$r == 0 || ([dict exists $below $r] && $net in [dict get $below $r])} {
            set c $r
        } else {
            set c [expr {$r - 1}]
        }
        set ty [dict get $track_y "$c $net"]
        set y1 [expr {min($ay, $ty) - $rule(pad_half)}]
        set y2 [expr {max($ay, $ty) + $rule(pad_half)}]
        set chosen ""
        foreach x [dict get $a xs] {
            if {[clear_of $lines $net $x $y1 $y2]} {
                set chosen $x
                break
            }
        }
        if {$chosen eq ""} {
            set near {}
            foreach line $lines {
                if {abs([lindex $line 0] - [lindex [dict get $a xs] 0]) < $rule(access_pitch)} {
                    lappend near $line
                }
            }
            error "pump_stage: no clear place for the $net line of row $r at y = [format %.3f $ay] um\
                (tried [dict get $a xs], lines near: $near)"
        }
        lappend lines [list $chosen $y1 $y2 $net]
        if {[dict get $a strap] ne ""} {
            strap_jog [dict get $a strap] $chosen $ay
        }
        stack [dict get $a from] $chosen $ay
        vertical metal3 $chosen $y1 $y2
        square via3 $chosen $ty $rule(via_half)
        dict lappend reach "$c $net" $chosen
        set x_max [expr {max($x_max, $chosen + $rule(pad_half))}]
    }

    # guard ring around the rows and their channels
    foreach row $rows {
        foreach device $row {
            lassign [dict get $device geo bbox] x1 y1 x2 y2
            set x_max [expr {max($x_max, $x_dev + $shift + [dict get $device x] + $x2)}]
        }
    }
    set ring_x2 [snap [expr {$x_max + $rule(ring_gap)}]]
    set ring_y2 [snap [expr {$rows_top + $rule(channel_gap)}]]
    set ring [pumpcells::guard_ring [list kind p w [pumpcells::fmt [expr {$ring_x2 - $ring_x1}]] \
        h [pumpcells::fmt [expr {$ring_y2 - $ring_y1}]]] $outdir]
    load $cell -silent
    place_named XRING $ring $ring_x1 $ring_y1

    # capacitor over the rows, its plates brought out to the spines
    set cap_x $x_dev
    set cap_y [cap_height $reach $track_y $cap_x $cap_w $cap_h $ring_y1 $ring_y2]
    place_named [dict get $cap name] [dict get $cap cell] $cap_x $cap_y
    set tab_ys [tab_places [dict get $cap params] $cap_y [dict values $track_y]]
    set top_net [dict get $cap_pins TOP]
    set bot_net [dict get $cap_pins BOT]
    lassign $tab_ys y_top_tab y_bot_tab
    set xs [dict get $spine_x $top_net]
    if {$cap_x - ($xs + $rule(via5_half)) < $rule(island_gap) - 1e-6} {
        error "pump_stage: the spine of $top_net lies too close to the capacitor"
    }
    pumpcells::paint_box metal6 [expr {$xs - $rule(tm1_half)}] [expr {$y_top_tab - $rule(tm1_half)}] \
        [expr {$cap_x + 2.0}] [expr {$y_top_tab + $rule(tm1_half)}]
    square via5 $xs $y_top_tab $rule(via5_half)
    square via4 $xs $y_top_tab $rule(via_half)
    square metal4 $xs $y_top_tab $rule(pad_half)
    square via3 $xs $y_top_tab $rule(via_half)
    set xs [dict get $spine_x $bot_net]
    pumpcells::paint_box metal5 [expr {$xs - $rule(pad_half)}] [expr {$y_bot_tab - $rule(pad_half)}] \
        [expr {$cap_x + 0.30}] [expr {$y_bot_tab + $rule(pad_half)}]
    square via4 $xs $y_bot_tab $rule(via_half)
    square metal4 $xs $y_bot_tab $rule(pad_half)
    square via3 $xs $y_bot_tab $rule(via_half)
    set spine_ys [dict create $top_net [list $y_top_tab] $bot_net [list $y_bot_tab]]

    # ----------------------------------------------------------------------
    # edges: chain nets at the top, then the cell's extent
    # ----------------------------------------------------------------------
    set y_o [snap [expr {max($ring_y2, $cap_y + $cap_h) + $rule(channel_gap) + $rule(track_width)}]]
    set y_l [snap [expr {$y_o + $rule(edge_pitch)}]]
    set y_top [snap [expr {$y_l + $rule(edge_margin)}]]
    set y_bot 0.0
    set x_right [snap [expr {max($ring_x2 + 0.32, $cap_x + $cap_w) + $rule(edge_margin)}]]

    # tracks, each reaching its spine
    set first_track {}
    dict for {key xs_list} $reach {
        lassign $key c net
        set ty [dict get $track_y $key]
        set x1 [tcl::mathfunc::min {*}$xs_list]
        set x2 [tcl::mathfunc::max {*}$xs_list]
        if {[dict exists $spine_x $net]} {
            set x1 [dict get $spine_x $net]
            dict lappend spine_ys $net $ty
            square via3 $x1 $ty $rule(via_half)
        }
        if {$x2 - $x1 < $rule(track_least)} {
            set x2 [expr {$x1 + $rule(track_least)}]
        }
        horizontal metal4 [expr {$x1 - $rule(pad_half)}] [expr {$x2 + $rule(pad_half)}] $ty
        if {![dict exists $first_track $net]} {
            dict set first_track $net [list [expr {$x1 - $rule(pad_half)}] $ty]
        }
    }

    # chain nets: O leaves right at y_o, where the next stage's OPREV
    # enters; OPREV runs on at y_l to become LO two stages on
    set chain [list $bot_net $y_o left $bot_net $y_l right LO $y_l left O $y_o right]
    foreach {net ty side} $chain {
        set xs [dict get $spine_x $net]
        if {$side eq "left"} {
            horizontal metal4 0.0 [expr {$xs + $rule(pad_half)}] $ty
        } else {
            horizontal metal4 [expr {$xs - $rule(pad_half)}] $x_right $ty
        }
        square via3 $xs $ty $rule(via_half)
        dict lappend spine_ys $net $ty
    }

    # spines, and the ports at the edges
    dict for {net spine_list} $spine_ys {
        set xs [dict get $spine_x $net]
        set y1 [expr {[tcl::mathfunc::min {*}$spine_list] - $rule(pad_half)}]
        set y2 [expr {[tcl::mathfunc::max {*}$spine_list] + $rule(pad_half)}]
        if {$net in $ports && $net ni {O OPREV LO}} {
            if {$net in $top_ports} {
                set y2 $y_top
            } else {
                set y1 $y_bot
            }
        }
        vertical metal3 $xs $y1 $y2
    }
    set half [expr {$rule(track_width) / 2.0}]
    foreach net $ports {
        if {$net in {O OPREV LO}} continue
        if {![dict exists $spine_ys $net]} {
            error "pump_stage: port $net reaches no spine"
        }
        set xs [dict get $spine_x $net]
        if {$net in $top_ports} {
            put_label $net metal3 [expr {$xs - $half}] [expr {$y_top - 0.30}] [expr {$xs + $half}] $y_top 1
        } else {
            put_label $net metal3 [expr {$xs - $half}] $y_bot [expr {$xs + $half}] [expr {$y_bot + 0.30}] 1
        }
    }
    put_label LO    metal4 0.0 [expr {$y_l - $half}] 0.30 [expr {$y_l + $half}] 1
    put_label OPREV metal4 0.0 [expr {$y_o - $half}] 0.30 [expr {$y_o + $half}] 1
    put_label O     metal4 [expr {$x_right - 0.30}] [expr {$y_o - $half}] $x_right [expr {$y_o + $half}] 1
    put_label OPREV metal4 [expr {$x_right - 0.30}] [expr {$y_l - $half}] $x_right [expr {$y_l + $half}]

    # inner nets that the benches probe, labelled on their first track
    foreach net [lsort [dict keys $first_track]] {
        if {$net in $ports} continue
        lassign [dict get $first_track $net] x ty
        put_label $net metal4 $x [expr {$ty - $half}] [expr {$x + 0.30}] [expr {$ty + $half}]
    }

    # The edge stubs and the port spines end on the cell's extent, so that
    # its bounding box is the abutment box.
    pumpcells::save_cell $cell $outdir "magic/build_stage.tcl (pumpstage)"
    return [dict create cell $cell width $x_right height $y_top]
}
