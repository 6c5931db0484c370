#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# power_up.tcl   supply ramp from zero with Enable low
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] stress.tcl]

namespace eval power_up {
    # rest: every A_k within this of VDD and VOUT under the output limit
    variable top_band   0.010
    variable output_max 0.040
    variable stages     {1 2 3 4 5}

    # time allowed after the ramp, and the run beyond it
    variable wake_limit 5e-6
    variable tail       0.5e-6

    # Control lines of the operating point: Newton with source stepping, and
    # a transient op of 2 ps that only ends the search. at_rest is 1 where
    # the search ends at the rest state; at ss and sf the stepped supply
    # meets a fold near 70 mV and there is no operating point to compare.
    # No bench that a fault runs takes these lines: where no operating point
    # is found ngspice may stop with an error (design review, section 7).
    variable op_cards {
        "optran 1 0 1 1p 2p 0" "op" "let supply = v(vdd)"
        "let at_rest = v(xdut.a5) gt 0.9 * supply"
    }
}

proc power_up::fail {message} {
    error "power_up: $message" {} STRESS
}

# ==============================================================================
# Decks
# ==============================================================================

# Nodesets of the two operating points: the rest state, and its opposite
# with the latch set and every stage lifted
proc power_up::nodesets {name} {
    variable stages
    set high [expr {$name eq "rest" ? 0 : "{vdd}"}]
    set low  [expr {$name eq "rest" ? "{vdd}" : 0}]
    set cards [list ".nodeset v(xdut.enl)=$high v(xdut.enlb)=$low v(vout)=$high"]
    foreach k $stages {
        set output [expr {$k == 5 ? "" : " v(xdut.o$k)=$high"}]
        lappend cards ".nodeset v(xdut.a$k)=$low$output"
    }
    return $cards
}

# The operating point of the pump with EN low.
proc power_up::op_deck {header netlist wells nets start} {
    set rule "* [string repeat - 78]"
    lappend lines "* power_up_op: rest state of the pulse pump with Enable low"
    lappend lines $rule "* power_up_op_$start.sp   written by benches/power_up.tcl" $rule ""
    lappend lines ".include $header" ".include $netlist" ".include $wells" ""
    lappend lines ".option gmin=1e-15 method=gear"
    lappend lines "vdd   vdd 0 {vdd}" "ven   en  0 0"
    lappend lines "xdut  en vout vdd 0 pulse_pump" "cload vout 0 100f" ""
    lappend lines {*}[nodesets $start] ""
    foreach line [save_cards $nets] {
        lappend lines $line
    }
    lappend lines "" ".control" "set num_threads=1" "set filetype=binary"
    lappend lines {*}$power_up::op_cards "if at_rest" "  write power_up_op_$start.raw"
    lappend lines "else" "  echo no operating point" "end" ".endc" ".end"
    return [join $lines \n]\n
}

# The ramp from zero (uic). Gear integration with reltol 1e-4 carries
# ngspice through the low supply at the start of the ramp, as in the stress
# runs that started from a ramp; Newton with those options finds no
# operating point, so the rest state comes from a run of its own.
proc power_up::ramp_deck {header netlist wells nets ramp stop step} {
    set rule "* [string repeat - 78]"
    lappend lines "* power_up: supply ramp of the pulse pump with Enable low"
    lappend lines $rule "* power_up.sp   written by benches/power_up.tcl" $rule ""
    lappend lines ".include $header" ".include $netlist" ".include $wells" ""
    lappend lines ".option gmin=1e-15 method=gear reltol=1e-4"
    lappend lines "vdd   vdd 0 pwl(0 0 $ramp {vdd})" "ven   en  0 0"
    lappend lines "xdut  en vout vdd 0 pulse_pump" "cload vout 0 100f" ""
    foreach line [save_cards $nets] {
        lappend lines $line
    }
    lappend lines ".save i(vdd)"
    lappend lines "" ".control" "set num_threads=1" "set filetype=binary"
    lappend lines "tran 1n $stop 0 $step uic" "write power_up.raw" ".endc" ".end"
    return [join $lines \n]\n
}

proc power_up::save_cards {nets} {
    set cards {}
    for {set index 0} {$index < [llength $nets]} {incr index 8} {
        lappend cards ".save [join [lmap net [lrange $nets $index [expr {$index + 7}]] {string cat v( $net )}] { }]"
    }
    return $cards
}

proc power_up::run {dir deck log} {
    set code [catch {exec sh -c "cd '$dir' && ngspice -b $deck >$log 2>&1"}]
    set text [stress::read_text [file join $dir $log]]
    if {$code || [regexp -line {^\s*Error} $text] || [regexp {simulation\(s\) aborted|doAnalyses: } $text]} {
        set reason ""
        regexp -line {(?:Error|doAnalyses):? *([^\n]*)} $text -> reason
        fail "ngspice failed on [file join $dir $deck] ($reason), see [file join $dir $log]"
    }
}

# ==============================================================================
# Figures
# ==============================================================================

proc power_up::wave {waves net} {
    if {![dict exists $waves $net]} {
        fail "no vector v($net) in the waveforms"
    }
    return [dict get $waves $net]
}

# Time after the ramp from which the pump stays at rest to the end.
proc power_up::wake {waves vdd ramp} {
    variable top_band
    variable output_max
    variable stages
    set time [wave $waves time]
    set supply [wave $waves vdd]
    set output [wave $waves vout]
    set tops [lmap k $stages {wave $waves xdut.a$k}]

    set settled ""
    for {set index [expr {[llength $time] - 1}]} {$index >= 0} {incr index -1} {
        set level [lindex $supply $index]
        set rest [expr {[lindex $time $index] >= $ramp && [lindex $output $index] < $output_max}]
        foreach top $tops {
            if {abs([lindex $top $index] - $level) > $top_band} {
                set rest 0
            }
        }
        if {!$rest} {
            break
        }
        set settled $index
    }
    if {$settled eq "" || $settled == [llength $time] - 1} {
        fail "not at rest at the end of the run"
    }
    return [expr {[lindex $time $settled] - $ramp}]
}

# Supply power averaged over the last span of the run.
proc power_up::end_power {waves span} {
    set time [wave $waves time]
    set supply [wave $waves vdd]
    if {![dict exists $waves i(vdd)]} {
        fail "no vector i(vdd) in the waveforms"
    }
    set current [dict get $waves i(vdd)]
    set end [lindex $time end]
    set from [expr {$end - $span}]
    set energy 0.0
    for {set index 1} {$index < [llength $time]} {incr index} {
        set t0 [lindex $time [expr {$index - 1}]]
        set t1 [lindex $time $index]
        if {$t1 <= $from} {
            continue
        }
        set p0 [expr {-[lindex $supply [expr {$index - 1}]] * [lindex $current [expr {$index - 1}]]}]
        set p1 [expr {-[lindex $supply $index] * [lindex $current $index]}]
        if {$t0 < $from} {
            set p0 [expr {$p0 + ($p1 - $p0) * ($from - $t0) / ($t1 - $t0)}]
            set t0 $from
        }
        set energy [expr {$energy + 0.5 * ($p0 + $p1) * ($t1 - $t0)}]
    }
    return [expr {$energy / $span}]
}

# Largest difference between the end of the ramp run and the rest state,
# over every saved net, and the net that holds it.
proc power_up::distance {waves rest nets} {
    set worst [list -1 ""]
    foreach net $nets {
        set end [lindex [wave $waves $net] end]
        set state [lindex [wave $rest $net] end]
        set difference [expr {abs($end - $state)}]
        if {$difference > [lindex $worst 0]} {
            set worst [list $difference $net]
        }
    }
    if {[lindex $worst 1] eq ""} {
        fail "no net to compare with the rest state"
    }
    return $worst
}

proc power_up::evaluate {netlist wells raw rest_raw opposite_raw vdd ramp} {
    set instance "xdut en vout vdd 0 pulse_pump"
    set devices [stress::devices_of $netlist pulse_pump $instance]
    set junctions [stress::junctions_of $wells]
    set nets [stress::nets_of $devices $junctions]
    set waves [stress::read_raw $raw]

    set result [stress::stress $devices $waves]
    lassign [stress::well_forward $junctions $waves] forward junction forward_time
    dict set result well_forward_v $forward
    dict set result junction $junction
    dict set result junction_time $forward_time
    dict set result wake [wake $waves $vdd $ramp]
    dict set result power [end_power $waves 0.5e-6]

    # Where ngspice finds no operating point its two figures are left out,
    # and their rows fail as not measured.
    dict set result gap ""
    dict set result split ""
    if {$rest_raw ne ""} {
        set rest [stress::read_raw $rest_raw]
        set opposite [stress::read_raw $opposite_raw]
        set inner [lsearch -all -inline -not -exact $nets vdd]
        lassign [distance $waves $rest $inner] gap gap_net
        dict set result gap $gap
        dict set result gap_net $gap_net
        lassign [distance $opposite $rest $inner] split split_net
        dict set result split $split
        dict set result split_net $split_net
    }
    return $result
}

proc power_up::report {result} {
    dict with result {}
    puts "wake_us = [format %.4f [expr {$wake * 1e6}]]"
    puts "stress_ratio = [format %.4f $ratio]"
    puts "well_forward_v = [format %.4f $well_forward_v]"
    puts "power_nw = [format %.3f [expr {$power * 1e9}]]"
    if {$gap ne ""} {
        puts "rest_gap_mv = [format %.4f [expr {$gap * 1e3}]]"
        puts "op_split_mv = [format %.4f [expr {$split * 1e3}]]"
    }
    puts "# worst device $device, pair $pair, [format %.3f $volts] V against $rating V\
        at [format %.1f [expr {$time * 1e9}]] ns"
    puts "# worst junction $junction, [format %.3f $well_forward_v] V forward\
        at [format %.1f [expr {$junction_time * 1e9}]] ns"
    if {$gap eq ""} {
        puts "# no operating point: Newton with source stepping did not reach rest"
    } else {
        puts "# farthest from the rest state: $gap_net, [format %.3f [expr {$gap * 1e3}]] mV"
        puts "# operating points from opposite nodesets differ most at $split_net,\
            [format %.3f [expr {$split * 1e3}]] mV"
    }
}

# ==============================================================================
# Main
# ==============================================================================

# power_up.tcl [RAMP]: one run through signoff, the ramp in seconds
# (default 1 us); power_up.tcl NETLIST RAW REST_RAW OPPOSITE_RAW VDD RAMP:
# figures only.
proc power_up::main {argv} {
    global env
    variable wake_limit
    variable tail
    set root [file dirname [file dirname [file normalize [info script]]]]
    set wells [file join $root netlist pulse_pump_wells.spice]

    if {[llength $argv] == 6} {
        lassign $argv netlist raw rest_raw opposite_raw vdd ramp
        report [evaluate $netlist $wells $raw $rest_raw $opposite_raw \
            [stress::value $vdd VDD] [stress::value $ramp RAMP]]
        return
    }
    if {[llength $argv] > 1} {
        fail "usage: power_up.tcl \[RAMP\] or NETLIST RAW REST_RAW OPPOSITE_RAW VDD RAMP"
    }
    set ramp [expr {[llength $argv] == 1 ? [stress::value [lindex $argv 0] RAMP] : 1e-6}]
    if {$ramp <= 0} {
        fail "ramp [lindex $argv 0] is not positive"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set; run through signoff or give NETLIST RAW REST_RAW OPPOSITE_RAW VDD RAMP"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd [stress::value [string tolower $env(SIGNOFF_VDD)] SIGNOFF_VDD]
    set devices [stress::devices_of $env(SIGNOFF_NETLIST) pulse_pump "xdut en vout vdd 0 pulse_pump"]
    set nets [stress::nets_of $devices [stress::junctions_of $wells]]

    # The largest step follows the ramp, 1 ns for 1 us, and is at most 10 ns:
    # with 100 ns ngspice stopped at -40 C in the 100 us ramp (time step too
    # small on the well of MP1 of stage 5), as the energy bench did in its
    # ramp before.
    set stop [expr {$ramp + $wake_limit + $tail}]
    set step [format %.3g [expr {min(10e-9, max(1e-9, $ramp / 1000.0))}]]
    set decks {}
    foreach start {rest opposite} {
        lappend decks power_up_op_$start.sp \
            [op_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $wells $nets $start]
    }
    lappend decks power_up.sp [ramp_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $wells $nets \
            [format %.6g $ramp] [format %.6g $stop] $step]]
    foreach {name text} $decks {
        set fd [open [file join $dir $name] w]
        puts -nonewline $fd $text
        close $fd
        file delete -force [file join $dir [file rootname $name].raw]
    }
    file copy -force [file join $root benches .spiceinit] $dir

    set env(OMP_NUM_THREADS) 1
    set env(PDK) ihp-sg13g2
    run $dir power_up_op_rest.sp power_up_op_rest.log
    run $dir power_up_op_opposite.sp power_up_op_opposite.log
    run $dir power_up.sp power_up.log
    set rest [file join $dir power_up_op_rest.raw]
    set opposite [file join $dir power_up_op_opposite.raw]
    if {[file exists $rest] != [file exists $opposite]} {
        fail "Newton reached rest from one nodeset and not from the other"
    }
    if {![file exists $rest]} {
        set rest ""
        set opposite ""
    }
    report [evaluate $env(SIGNOFF_NETLIST) $wells [file join $dir power_up.raw] \
        $rest $opposite $vdd $ramp]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {power_up::main $argv} message options]} {
        if {[dict get $options -errorcode] ne "STRESS"} {
            set message "power_up: internal error: $message"
        }
        puts stderr $message
        exit 1
    }
}
