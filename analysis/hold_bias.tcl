#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# hold_bias.tcl   node voltages of the hold bench for the estimate
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require cmdline

source [file join [file dirname [file normalize [info script]]] hold_estimate.tcl]

# Figures of one signoff run folder of the hold bench: the run's own
# measures from run.log, the deck's conditions from run.sp.
proc hold::run_figures {run} {
    set log [slurp [file join $run run.log] "bench log"]
    set figures [dict create]
    foreach name {peak_v least_v hold_ratio} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value] || ![number $value]} {
            fail "$run/run.log has no figure $name"
        }
        dict set figures $name $value
    }
    if {![regexp -line {^peak_v\s+=\s+\S+\s+at=\s*(\S+)} $log -> t_peak] || ![number $t_peak]} {
        fail "$run/run.log gives no time of peak_v"
    }
    dict set figures t_peak $t_peak
    set deck [slurp [file join $run run.sp] "bench deck"]
    if {![regexp -line {^\.param\s+.*\mt_en=(\S+)} $deck -> t_en]} {
        fail "$run/run.sp has no .param t_en"
    }
    if {![regexp -line {^tran\s+(\S+)\s+(\S+)} $deck -> step t_end]} {
        fail "$run/run.sp has no tran line"
    }
    if {![regexp -line -nocase {^cload\s+vout\s+0\s+(\S+)\s*$} $deck -> c_load]} {
        fail "$run/run.sp has no cload on vout"
    }
    if {![regexp -line {^\.param\s+vdd=(\S+)\s*$} $deck -> vdd]} {
        fail "$run/run.sp has no .param vdd"
    }
    if {![regexp -line {^\.temp\s+(\S+)} $deck -> temp] || $temp != 27} {
        fail "$run/run.sp is not a run at 27 C"
    }
    if {![regexp -line {cornerMOShv\.lib\s+mos_tt\s*$} $deck]} {
        fail "$run/run.sp is not a run at tt"
    }
    foreach name {t_en t_end c_load vdd} {
        dict set figures $name [spice_value [set $name]]
    }
    return [list $figures $deck]
}

# Pump nets the estimate reads: the stage ports and each stage's own nets.
proc hold::probe_nets {design} {
    set nets {}
    dict for {k pins} [dict get $design stages] {
        dict for {port net} $pins {
            if {$net ni {VSS VDD} && [bias_net $net] ni $nets} {
                lappend nets [bias_net $net]
            }
        }
        foreach part [dict get $design parts] {
            foreach net [lindex $part 3] {
                if {$net ni [dict get $design stage_ports]} {
                    set name xdut.xs$k.[string tolower $net]
                    if {$name ni $nets} {
                        lappend nets $name
                    }
                }
            }
        }
    }
    return $nets
}

proc hold::bias_main {argv} {
    variable root
    set options [list \
        [list run.arg [file join $root build sim_hold_tt spec hold tt_temp_27] "signoff run folder of the hold bench at tt, 27 C"] \
        [list netlist.arg [file join $root netlist] "folder of the pump and stage netlists"] \
        [list work.arg [file join $root build hold_bias] "folder of the probe deck"] \
        [list out.arg [file join $root analysis hold_bias.csv] "bias table to write"]]
    set usage "tclsh analysis/hold_bias.tcl \[options\]"
    set given $argv
    if {[catch {cmdline::getoptions argv $options $usage} params]} {
        puts stderr "hold_bias: unknown option or missing value in '[join $given]'\n$params"
        return 2
    }
    if {[llength $argv] > 0} {
        puts stderr "hold_bias: unexpected argument '[lindex $argv 0]'"
        return 2
    }
    set run [dict get $params run]
    set work [dict get $params work]
    if {[catch {
        lassign [run_figures $run] figures deck
        set nets [probe_nets [read_chain [dict get $params netlist]]]
        set t_bias [expr {([dict get $figures t_en] + [dict get $figures t_end]) / 2}]

        # the run's deck with its measures and one find per net
        if {![regexp {^(.*\n)\.control\n.*?\n\.endc\n(.*)$} $deck -> head tail]} {
            fail "$run/run.sp has no .control block"
        }
        regexp -line {^tran\s.*$} $deck tran
        set control [list ".control" "set num_threads=1" $tran \
            "meas tran peak_v max v(vout) from=[dict get $figures t_en] to=[expr {[dict get $figures t_en] + 1e-6}]" \
            "meas tran least_v min v(vout) from=[expr {[dict get $figures t_en] + 1e-6}] to=[dict get $figures t_end]"]
        set index 0
        foreach net $nets {
            lappend control "meas tran probe$index find v($net) at=$t_bias"
            incr index
        }
        lappend control ".endc"
        file mkdir $work
        file copy -force [file join $run cells.spice] $work
        set fd [open [file join $work probe.sp] w]
        puts -nonewline $fd "$head[join $control \n]\n$tail"
        close $fd
        set output [run_ngspice $work probe.sp 2400]

        foreach name {peak_v least_v} {
            set value [printed $output $name]
            if {abs($value - [dict get $figures $name]) > 1e-6} {
                fail "the probe gives $name = $value, the run [dict get $figures $name]"
            }
        }
        set rows {}
        set index 0
        foreach net $nets {
            lappend rows "v:$net,[printed $output probe$index]"
            incr index
        }
    } message]} {
        puts stderr $message
        return 1
    }

    set fd [open [dict get $params out] w]
    puts $fd "# Hold bias of the pump at tt, 27 C: node voltages at t_bias and the"
    puts $fd "# bench figures, written by analysis/hold_bias.tcl from the signoff run"
    puts $fd "# of benches/hold.sp in [string map [list $root/ ""] [file normalize $run]], a copy of its deck with"
    puts $fd "# one find per net. Times in s, capacitance in F, voltages in V."
    puts $fd "quantity,value"
    foreach name {vdd peak_v t_peak least_v hold_ratio t_end c_load} {
        puts $fd "$name,[dict get $figures $name]"
    }
    puts $fd "t_bias,$t_bias"
    puts $fd [join $rows \n]
    close $fd
    puts "written [dict get $params out], [llength $nets] nets at [format %.1f [expr {$t_bias * 1e6}]] us"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [hold::bias_main $argv]
}
