# ------------------------------------------------------------------------------
# test_wake_chains.tcl   no S_CPL closes from any wake of the delay chains
# ------------------------------------------------------------------------------

set chains_work [file join $work wake_chains]

# Output nets of every delay cell of stage k, from the pump's description
proc chains_nodes {k} {
    set settle {5 {s5_1 e5} 4 {s4_1 s4_2 s4_3 e4} 3 e3 2 e2 1 e1}
    set nodes [list b$k d$k p${k}_1 p${k}_2 p$k q$k {*}[dict get $settle $k]]
    if {$k > 1} {
        lappend nodes h$k
    }
    return $nodes
}

proc chains_ic_cards {} {
    set values {enl 0 enlb 0.8 vok 0.8 por 0}
    foreach k {1 2 3 4 5} {
        lappend values r$k 0
        foreach node [chains_nodes $k] {
            lappend values $node 0.8
        }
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
