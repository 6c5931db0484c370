# ------------------------------------------------------------------------------
# test_well_junctions.tcl   well-junction includes against hand calculations
# ------------------------------------------------------------------------------

set wells_work [file join $work wells]
file mkdir $wells_work

# Runs checks/well_junctions.tcl; returns the exit code and the messages.
proc wells_run {layout out} {
    set pairs [list WELLS_LAYOUT $layout WELLS_OUT $out WELLS_PATH "" PDK ihp-sg13g2]
    lassign [run_magic checks/well_junctions.tcl $out.log $pairs] code output
    set messages [join [lsearch -all -inline [split $output \n] "well_junctions: *"] \n]
    return [list $code $messages]
}

# A parameter of the diode of a model in an include, in um2 (p) or um (u).
proc wells_param {text model key} {
    if {![regexp -line "^x\\S+ .* $model (.*)\$" $text -> params]} {
        error "no $model diode in the include"
    }
    if {![regexp "(^| )$key=(\\S+)" $params -> - value]} {
        error "no $key on the $model diode"
    }
    if {![regexp {^([0-9]+(\.[0-9]+)?)(p|u)$} $value -> number - unit]} {
        error "$key=$value is not a number in p or u"
    }
    return $number
}

# Area and perimeter on the 0.005 um grid, which a hand calculation gives
# exactly, so 0.001 um2 or um is allowed for rounding only.
proc wells_geometry_agree {measured hand} {
    if {![string is double -strict $measured] || ![string is double -strict $hand]} {
        error "cannot compare '$measured' with '$hand'"
    }
    if {abs($measured - $hand) > 0.001} {
        error "measured $measured against $hand from the hand calculation"
    }
}

# Capacitance within 1%, far inside a factor of 2.
proc wells_cap_agree {simulated hand} {
    ratio_agree "simulated fF against the hand calculation" $simulated $hand 0.99 1.01
}

# ==============================================================================
# Hand calculations
# ==============================================================================

# n-well of hv_pmos_welltied_w30_l0p5_f3 (switches.tcl, hv_pmos_welltied).
# The well reaches nwell_tie_tgo 0.62 past the tie on the left, the last
# diffusion on the right, the gates below and the gate strap above. The kit's
# own n-well around the fingers lies inside it and adds nothing.
#   width  = 0.62 + 0.30 tie + 0.80 tie gap + 0.15 + 3 x 0.88 pitch + 0.15 + 0.62
#   height = 0.62 + 10.0 finger (w/nf) + 0.22 + 0.10 (gate strap) + 0.62
# with the finger pitch l + 2 x gate_to_cont = 0.5 + 2 x 0.19.
set pmos_width  [expr {0.62 + 0.30 + 0.80 + 0.15 + 3 * (0.5 + 2 * 0.19) + 0.15 + 0.62}]
set pmos_height [expr {0.62 + 30.0 / 3 + 0.22 + 0.10 + 0.62}]
set hand_nwell [list [expr {$pmos_width * $pmos_height}] [expr {2 * ($pmos_width + $pmos_height)}]]

# Isolation box of hv_switch_pair_w5_l0p6_f1 (switches.tcl, hv_switch_pair).
# The p-well holds MN3 and its bulk tie, iso_activ_nw 0.65 from the ring
# on every side but the top, where it ends 0.30 above the gate strap.
#   p-well width  = 0.65 + 0.15 + 1 x 0.98 pitch + 0.15 + 0.80 + 0.30 + 0.65
#   p-well height = 0.65 + 5.0 finger + 0.22 + 0.10 + 0.30
# The n-well ring adds iso_ring 1.60 on each side. nBuLay lies 0.50 inside
# the ring's outer edge, so n-well and nBuLay together fill the outer box.
set pwell_width  [expr {0.65 + 0.15 + (0.6 + 2 * 0.19) + 0.15 + 0.80 + 0.30 + 0.65}]
set pwell_height [expr {0.65 + 5.0 + 0.22 + 0.10 + 0.30}]
set box_width    [expr {$pwell_width + 2 * 1.60}]
set box_height   [expr {$pwell_height + 2 * 1.60}]
set hand_box [list [expr {$box_width * $box_height}] [expr {2 * ($box_width + $box_height)}] \
    [expr {$pwell_width * $pwell_height}] [expr {2 * ($pwell_width + $pwell_height)}]]

# Junction capacitance in fF at a reverse bias, C0 / (1 + V / vj)^m.
proc wells_junction {c0 vj m reverse} {
    return [expr {$c0 * 1e15 * pow(1.0 + $reverse / $vj, -$m)}]
}

# ddnwpsub at xd = 0 (diodes.lib): doutcaparea on the area and perimeter,
# doutcapcorner a fixed 14.4 um of corner.
proc wells_ddnwpsub_ff {ab pb reverse} {
    return [expr {[wells_junction [expr {70.13e-18 * $ab}] 0.3357 0.3874 $reverse]
        + [wells_junction [expr {471.3008e-18 * $pb}] 0.6372219 0.2842892 $reverse]
        + [wells_junction [expr {389.8354e-18 * 14.4}] 0.51 0.3029153 $reverse]}]
}

# isolbox: ddnwpsub on the outer box and dincaparea of dpwdnw on the p-well,
# whose perimeter enters as pw - 3 um.
proc wells_isolbox_ff {ab pb aw pw reverse} {
    return [expr {[wells_ddnwpsub_ff $ab $pb $reverse]
        + [wells_junction [expr {967.2e-18 * $aw}] 0.7312 0.3436 $reverse]
        + [wells_junction [expr {436e-18 * ($pw - 3)}] 0.7036 0.3234 $reverse]}]
}

# ==============================================================================
# Committed includes equal fresh ones
# ==============================================================================

set wells_cells {}
foreach {primitive params} $primitive_sizes {
    lappend wells_cells [pumpcells::cell_name $primitive $params]
}
foreach path [glob -nocomplain netlist/wells/*.spice] {
    set cell [file rootname [file tail $path]]
    if {$cell ni $wells_cells} {
        result wells:stale_$cell 0 "$path names no primitive of magic/primitives.tcl"
    }
}

set wells_text [dict create]
foreach cell $wells_cells {
    set committed [file join netlist wells $cell.spice]
    if {![file exists $committed]} {
        result wells:committed_$cell 0 "no $committed"
        continue
    }
    set fresh [file join $wells_work $cell.spice]
    lassign [wells_run layout/$cell.mag $fresh] code messages
    if {$code != 0 || ![file exists $fresh]} {
        result wells:committed_$cell 0 "the script failed on layout/$cell.mag: $messages"
        continue
    }
    dict set wells_text $cell [read_file $fresh]
    result wells:committed_$cell [expr {[read_file $fresh] eq [read_file $committed]}] \
        "$committed differs from checks/well_junctions.tcl on layout/$cell.mag"

    # the harness's own build gives the same diodes
    set built [file join $wells_work built_$cell.spice]
    lassign [wells_run [file join $mag_out $cell.mag] $built] code messages
    if {$code != 0 || ![file exists $built]} {
        result wells:built_$cell 0 "the script failed on the fresh build: $messages"
        continue
    }
    set same [expr {[lreplace [split [read_file $built] \n] 1 1] eq [lreplace [split [read_file $committed] \n] 1 1]}]
    result wells:built_$cell $same "the fresh build of $cell gives other diodes than $committed"
}

# ==============================================================================
# Area and perimeter against the drawing
# ==============================================================================

proc wells_geometry_test {text model keys hand} {
    set found {}
    foreach key $keys figure $hand {
        set value [wells_param $text $model $key]
        wells_geometry_agree $value $figure
        lappend found "$key $value"
    }
    return [join $found {, }]
}

foreach {name cell model keys hand} [list \
        nwell_w30 hv_pmos_welltied_w30_l0p5_f3 ddnwpsub {ab pb} $hand_nwell \
        isolation_box_w5 hv_switch_pair_w5_l0p6_f1 isolbox {ab pb aw pw} $hand_box] {
    if {![dict exists $wells_text $cell]} {
        result wells:$name 0 "no fresh include of $cell"
    } elseif {[catch {wells_geometry_test [dict get $wells_text $cell] $model $keys $hand} message]} {
        result wells:$name 0 $message
    } else {
        result wells:$name 1
        puts "        $message"
    }
}

# A U-shaped n-well of four overlapping rectangles: 6 um x 2 um with two arms
# of 2 um x 3 um, 24 um2 and 28 um; the rectangles alone sum to 28 um2 and 46 um.
set ushape [file join $wells_work wells_ushape.spice]
lassign [wells_run tests/cases/wells_ushape.mag $ushape] code messages
if {$code != 0 || ![file exists $ushape]} {
    result wells:ushape 0 "the script failed: $messages"
} elseif {[catch {wells_geometry_test [read_file $ushape] ddnwpsub {ab pb} {24.0 28.0}} message]} {
    result wells:ushape 0 $message
} else {
    result wells:ushape 1
}

# ==============================================================================
# Capacitance of the includes in ngspice
# ==============================================================================

proc wells_cap_test {} {
    global wells_work wells_text hand_nwell hand_box
    set run [file join $wells_work cap]
    file mkdir $run
    file copy -force tests/cases/wells_cap.sp $run
    set cells {
        p4   hv_pmos_welltied_w4_l0p5_f1
        p30  hv_pmos_welltied_w30_l0p5_f3
        p100 hv_pmos_welltied_w100_l0p5_f10
        n2   hv_switch_pair_w2_l0p6_f1
        n5   hv_switch_pair_w5_l0p6_f1
        n10  hv_switch_pair_w10_l0p6_f2
    }
    foreach {tag cell} $cells {
        if {![dict exists $wells_text $cell]} {
            error "no fresh include of $cell"
        }
        set fd [open [file join $run $cell.spice] w]
        puts -nonewline $fd [dict get $wells_text $cell]
        close $fd
    }

    # the 30 um n-well and the 5 um box with their diode terminals exchanged
    set swapped [string map {
        ".subckt hv_pmos_welltied_w30_l0p5_f3_wells " ".subckt swapped_pmos_wells "
        "xW W SUB ddnwpsub " "xW SUB W ddnwpsub "
    } [dict get $wells_text hv_pmos_welltied_w30_l0p5_f3]]
    append swapped [string map {
        ".subckt hv_switch_pair_w5_l0p6_f1_wells " ".subckt swapped_pair_wells "
        "xISO MID ISO SUB isolbox " "xISO ISO MID SUB isolbox "
    } [dict get $wells_text hv_switch_pair_w5_l0p6_f1]]
    set fd [open [file join $run swapped.spice] w]
    puts -nonewline $fd $swapped
    close $fd

    set output [ngspice_in $run wells_cap.sp]

    # each include against the kit's coefficients at its own ab, pb, aw, pw
    set report {}
    foreach {tag cell} $cells {
        set text [dict get $wells_text $cell]
        foreach reverse {0 1} {
            set simulated [op_figure $output cap_${tag}_${reverse}v_ff]
            if {[string match p* $tag]} {
                set hand [wells_ddnwpsub_ff [wells_param $text ddnwpsub ab] \
                    [wells_param $text ddnwpsub pb] $reverse]
            } else {
                set hand [wells_isolbox_ff {*}[lmap key {ab pb aw pw} {wells_param $text isolbox $key}] $reverse]
            }
            if {[catch {wells_cap_agree $simulated $hand} message]} {
                error "$cell at $reverse V: $message"
            }
            lappend report [format "%s %d V %.2f fF" $tag $reverse $simulated]
        }
    }

    # the two reference wells against the drawn dimensions alone
    foreach reverse {0 1} {
        wells_cap_agree [op_figure $output cap_p30_${reverse}v_ff] [wells_ddnwpsub_ff {*}$hand_nwell $reverse]
        wells_cap_agree [op_figure $output cap_n5_${reverse}v_ff] [wells_isolbox_ff {*}$hand_box $reverse]
    }

    # an exchanged terminal is forward-biased at 1 V and must be refused
    foreach {tag hand} [list p30 [wells_ddnwpsub_ff {*}$hand_nwell 1] n5 [wells_isolbox_ff {*}$hand_box 1]] {
        set simulated [op_figure $output cap_${tag}_swapped_1v_ff]
        if {![catch {wells_cap_agree $simulated $hand}]} {
            error "the $tag include with exchanged terminals passed at 1 V ($simulated fF)"
        }
    }
    return [join $report {, }]
}

if {[catch {wells_cap_test} message]} {
    result wells:capacitance 0 $message
} else {
    result wells:capacitance 1
    puts "        $message"
}

# ==============================================================================
# Cells without wells, missing and broken layouts
# ==============================================================================

set none [file join $wells_work wells_none.spice]
lassign [wells_run tests/cases/wells_none.mag $none] code messages
if {$code != 0 || ![file exists $none]} {
    result wells:no_well 0 "the script failed: $messages"
} else {
    set text [read_file $none]
    set ok [expr {[regexp -line {^\.subckt wells_none_wells SUB$} $text]
        && [regexp -line {^\* no well in this cell} $text]
        && ![regexp -line {^x} $text]}]
    result wells:no_well $ok "the include of a cell with no well is not empty and marked: $text"
}

foreach {name layout pattern} {
    missing     tests/cases/wells_absent.mag     "*cannot read layout tests/cases/wells_absent.mag*"
    garbled     tests/cases/wells_garbled.mag    "*wells_garbled.mag line 7: cannot parse 'rect 0 400 400'*"
    unlabelled  tests/cases/wells_unlabelled.mag "*nwell at * lies on no labelled net*"
    not_mag     tests/cases/wells_cap.sp         "*WELLS_LAYOUT must name a .mag file*"
} {
    set out [file join $wells_work $name.spice]
    set fd [open $out w]
    puts $fd "* stale include"
    close $fd
    lassign [wells_run $layout $out] code messages
    set ok [expr {$code != 0 && [string match $pattern $messages] && ![file exists $out]}]
    result wells:$name $ok "exit $code, include left: [file exists $out], messages: $messages"
}

set out [file join $wells_work unset.spice]
lassign [run_magic checks/well_junctions.tcl $out.log [list WELLS_LAYOUT "" WELLS_OUT ""]] code output
result wells:usage [expr {$code != 0 && [string first "usage: WELLS_LAYOUT=" $output] >= 0}] \
    "a run without inputs did not fail with its usage (exit $code)"

# ==============================================================================
# The comparisons themselves
# ==============================================================================

result wells:geometry_high_inside [expr {![catch {wells_geometry_agree 61.0377 61.0368}]}] "0.0009 high was refused"
result wells:geometry_high_past   [catch {wells_geometry_agree 61.0379 61.0368}] "0.0011 high was accepted"
result wells:geometry_low_inside  [expr {![catch {wells_geometry_agree 61.0359 61.0368}]}] "0.0009 low was refused"
result wells:geometry_low_past    [catch {wells_geometry_agree 61.0357 61.0368}] "0.0011 low was accepted"
result wells:geometry_grid_step   [catch {wells_geometry_agree 33.685 33.68}] "one grid step was accepted"
result wells:geometry_garbled     [catch {wells_geometry_agree 61.0x 61.0368}] "a garbled area was compared"
result wells:cap_high_inside [expr {![catch {wells_cap_agree 25.22 25.0}]}] "0.9% high was refused"
result wells:cap_high_past   [catch {wells_cap_agree 25.27 25.0}] "1.1% high was accepted"
result wells:cap_low_inside  [expr {![catch {wells_cap_agree 24.78 25.0}]}] "0.9% low was refused"
result wells:cap_low_past    [catch {wells_cap_agree 24.73 25.0}] "1.1% low was accepted"
result wells:cap_factor_two  [catch {wells_cap_agree 50.0 25.0}] "a factor of 2 was accepted"
result wells:cap_garbled     [catch {wells_cap_agree nan 25.0}] "a capacitance of nan was compared"
result wells:cap_missing     [catch {op_figure "cap_p30_0v_ff: nan" cap_p30_0v_ff}] \
    "a garbled ngspice line was read as a capacitance"
result wells:param_missing   [catch {wells_param "xW W SUB ddnwpsub ab=61.0368p" ddnwpsub pb}] \
    "a missing perimeter was read"
result wells:param_garbled   [catch {wells_param "xW W SUB ddnwpsub ab=61.0368p pb=33.68" ddnwpsub pb}] \
    "a perimeter without its unit was read"
result wells:param_model     [catch {wells_param "xW W SUB ddnwpsub ab=61.0368p pb=33.68u" isolbox ab}] \
    "an isolbox was read from a ddnwpsub include"
