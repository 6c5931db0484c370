# ------------------------------------------------------------------------------
# test_wake_chains.tcl   no S_CPL closes from any wake of the delay chains
# ------------------------------------------------------------------------------

set chains_work [file join $work wake_chains]

# Output net of every delay cell in the pump's top cell, read from its
# netlist: OUT is the second pin of lv_delay_* and the third of
# lv_delay_nor_*.
proc chains_nodes {netlist} {
    set nodes {}
    set inside 0
    foreach line [split [read_file $netlist] \n] {
        if {[regexp {^\.subckt\s+pulse_pump\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp {^X\S+\s} $line]} {
            set cell [lindex $line end]
            if {[string match lv_delay_nor_* $cell]} {
                lappend nodes [lindex $line 3]
            } elseif {[string match lv_delay_* $cell]} {
                lappend nodes [lindex $line 2]
            }
        }
    }
    if {[llength $nodes] == 0} {
        error "no delay cell in the top cell of $netlist"
    }
    return $nodes
}

proc chains_ic_cards {} {
    set values {enl 0 enlb 0.8 vok 0.8 por 0 r1 0 r2 0 r3 0 r4 0 r5 0}
    foreach node [chains_nodes netlist/pulse_pump.spice] {
        lappend values $node 0.8
    }
    set cards {}
    set line ".ic"
    foreach {node value} $values {
        append line " v(xdut.$node)=$value"
        if {[string length $line] > 80} {
            lappend cards $line
            set line ".ic"
        }
    }
    if {$line ne ".ic"} {
        lappend cards $line
    }
    return $cards
}

# The stages start from rest and the chains high, with enl, r_k and por low.
# A high p_(k-1) raised r_k with enl low before r_(k+1) gated the release
# hold; now every MP2 must stay open.
proc chains_run {} {
    global chains_work
    file mkdir $chains_work
    file copy -force netlist/pulse_pump.spice netlist/pulse_pump_wells.spice $chains_work
    set deck [read_file tests/cases/wake_chains.sp]
    set deck [string map [list "\n.control\n" "\n[join [chains_ic_cards] \n]\n\n.control\n"] $deck]
    set fd [open [file join $chains_work wake_chains.sp] w]
    puts -nonewline $fd $deck
    close $fd
    return [ngspice_in $chains_work wake_chains.sp]
}

# A figure printed by print or meas, whose columns ngspice pads
proc chains_figure {output name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "no figure $name in the ngspice output"
    }
    return $value
}

if {[catch {chains_run} output]} {
    result wake_chains:run 0 $output
} else {
    result wake_chains:run 1
    set figures {}
    foreach name {vth_scpl sg_max1 sg_max2 sg_max3 sg_max4 sg_max5 enl_start r5_start p4_start h5_start} {
        if {[catch {chains_figure $output $name} value]} {
            result wake_chains:figures 0 $value
            break
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 10} {
        dict with figures {}
        result wake_chains:pattern [expr {$p4_start > 0.79 && $h5_start > 0.79 && $enl_start < 0.01
            && $r5_start < 0.01}] "start p4 $p4_start, h5 $h5_start, enl $enl_start, r5 $r5_start V"
        foreach k {1 2 3 4 5} {
            set drive [dict get $figures sg_max$k]
            result wake_chains:scpl_$k [expr {$vth_scpl > 0.3 && $drive < $vth_scpl}] \
                "S_CPL_$k sees [format %.4f $drive] V of source-to-gate against a threshold of $vth_scpl V"
        }
    }
}

# A netlist whose top cell holds no delay cell must be refused
set code [catch {chains_nodes tests/cases/stress_single.spice} message]
result wake_chains:no_delay_cell [expr {$code == 1 && [string match "no delay cell*" $message]}] \
    "accepted a netlist without delay cells: $message"
