#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# switch_events.tcl   switch events, timing figures and order faults
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] stress.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] analysis common.tcl]

namespace eval events {
    namespace import ::common::number
    variable stages {1 2 3 4 5}

    # switch kind: reference threshold read by the deck, gate net, source nets
    # (the higher for a PMOS), polarity
    variable kinds {
        S_GND {vth_sgnd xdut.cgnd%k     {0}                 n}
        S_CPL {vth_scpl xdut.xs%k.g2    {xdut.a%k OUT}      p}
        S_VDD {vth_svdd xdut.xs%k.g1    {xdut.a%k vdd}      p}
    }

    # a node lifted above VDD by more than this share of VDD is pumped
    variable lifted_share 0.5

    # own and meas figures must agree to these (s, V)
    variable check_tolerance 1e-12
    variable check_voltage   1e-6
}

proc events::fail {message} {
    error "switch_events: $message" {} EVENTS
}

proc events::output_net {k} {
    if {$k == 5} {
        return vout
    }
    return xdut.o$k
}

# ==============================================================================
# Inputs
# ==============================================================================

# Thresholds printed by the deck's .op, as a dict vth_* -> volts.
proc events::thresholds {log} {
    variable kinds
    if {![file isfile $log]} {
        fail "no ngspice log $log"
    }
    set fd [open $log r]
    set text [read $fd]
    close $fd
    set found [dict create]
    foreach {kind spec} $kinds {
        set name [lindex $spec 0]
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            fail "$log holds no line '$name = value'"
        }
        if {![number $value] || $value <= 0.05 || $value >= 2.0} {
            fail "$log: $name = $value is no threshold"
        }
        dict set found $name [expr {double($value)}]
    }
    return $found
}

# A figure printed by a meas line of the log.
proc events::logged_figure {log name} {
    set fd [open $log r]
    set text [read $fd]
    close $fd
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]
            || ![number $value]} {
        fail "$log holds no line '$name = value'"
    }
    return [expr {double($value)}]
}

proc events::wave {waves net} {
    if {$net eq "0"} {
        return [lrepeat [llength [dict get $waves time]] 0.0]
    }
    if {![dict exists $waves $net]} {
        fail "no vector v($net) in the waveforms"
    }
    return [dict get $waves $net]
}

# ==============================================================================
# Switch states
# ==============================================================================

# Overdrive of one switch at every point: gate-to-source voltage past the
# threshold, positive while the switch is closed.
proc events::overdrive {waves thresholds kind k} {
    variable kinds
    lassign [dict get $kinds $kind] vth gate sources polarity
    set threshold [dict get $thresholds $vth]
    set gate_wave [wave $waves [string map [list %k $k] $gate]]
    set source_waves {}
    foreach source $sources {
        set net [string map [list %k $k OUT [output_net $k]] $source]
        lappend source_waves [wave $waves $net]
    }
    if {$polarity eq "n"} {
        return [lmap vg $gate_wave vs [lindex $source_waves 0] {expr {$vg - $vs - $threshold}}]
    }
    lassign $source_waves first second
    return [lmap vg $gate_wave va $first vb $second {
        expr {($va > $vb ? $va : $vb) - $vg - $threshold}
    }]
}

# Crossings of an overdrive through zero as {time on|off}, the time found by
# linear interpolation between points.
proc events::crossings {time drive} {
    set found {}
    set previous_t [lindex $time 0]
    set previous_d [lindex $drive 0]
    foreach t [lrange $time 1 end] d [lrange $drive 1 end] {
        if {($previous_d > 0) != ($d > 0)} {
            set at [expr {$previous_t + ($t - $previous_t) * (0.0 - $previous_d) / ($d - $previous_d)}]
            lappend found [list $at [expr {$d > 0 ? "on" : "off"}]]
        }
        set previous_t $t
        set previous_d $d
    }
    return $found
}

# Every switch of every stage: name -> dict of drive, crossings.
proc events::switches {waves thresholds} {
    variable kinds
    variable stages
    set time [wave $waves time]
    if {[llength $time] < 2} {
        fail "the waveforms hold fewer than two points"
    }
    set result [dict create]
    foreach k $stages {
        foreach kind [dict keys $kinds] {
            set drive [overdrive $waves $thresholds $kind $k]
            dict set result ${kind}_$k [dict create drive $drive crossings [crossings $time $drive]]
        }
    }
    return $result
}

# Time of the first crossing of a wave through a level in the given sense
# after a time, or fail.
proc events::edge {time values level sense after what} {
    set previous_t ""
    foreach t $time v $values {
        if {$previous_t ne "" && $t > $after} {
            set up [expr {$previous_v <= $level && $v > $level}]
            set down [expr {$previous_v >= $level && $v < $level}]
            if {($sense eq "rise" && $up) || ($sense eq "fall" && $down)} {
                return [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    fail "$what never [expr {$sense eq "rise" ? "rises" : "falls"}] through [format %.3g $level] V"
}

proc events::state_at {switches name index} {
    return [expr {[lindex [dict get $switches $name drive] $index] > 0 ? "on" : "off"}]
}

# First or last crossing of one sense within a window, or "" if none.
proc events::crossing {switches name sense which from to} {
    set times {}
    foreach crossing [dict get $switches $name crossings] {
        lassign $crossing at direction
        if {$direction eq $sense && $at >= $from && $at <= $to} {
            lappend times $at
        }
    }
    if {[llength $times] == 0} {
        return ""
    }
    return [lindex $times [expr {$which eq "first" ? 0 : "end"}]]
}

proc events::must {switches name sense which from to} {
    set at [crossing $switches $name $sense $which $from $to]
    if {$at eq ""} {
        set verb [expr {$sense eq "on" ? "closes" : "opens"}]
        fail "$name never $verb between [format %.4f [expr {$from * 1e6}]] us and\
            [format %.4f [expr {$to * 1e6}]] us"
    }
    return $at
}

proc events::index_at {time at} {
    set index 0
    foreach t $time {
        if {$t >= $at} {
            return $index
        }
        incr index
    }
    return [expr {[llength $time] - 1}]
}

# Names of the switches that are not in their Enable-low state at a point.
proc events::off_rest {switches index} {
    variable stages
    set wrong {}
    foreach k $stages {
        foreach {name rest} [list S_GND_$k on S_CPL_$k off S_VDD_$k on] {
            if {[state_at $switches $name $index] ne $rest} {
                lappend wrong $name
            }
        }
    }
    return $wrong
}

# ==============================================================================
# Timing figures
# ==============================================================================

# Event times of one Enable pulse and the four spacings of each stage. The
# spacings are pessimistic: a switch that should open first is taken at its
# last opening in the window, one that should close second at its first
# closing, so a glitch back across the threshold shows as an overlap.
proc events::timing {waves thresholds} {
    variable stages
    set time [wave $waves time]
    set vdd [lindex [wave $waves vdd] end]
    set switches [switches $waves $thresholds]
    set en [wave $waves en]
    set rise [edge $time $en [expr {0.5 * $vdd}] rise [lindex $time 0] "EN"]
    set fall [edge $time $en [expr {0.5 * $vdd}] fall $rise "EN"]
    set end [lindex $time end]

    set wrong [off_rest $switches [index_at $time $rise]]
    if {[llength $wrong] > 0} {
        fail "not at rest when EN rises: [join $wrong {, }]"
    }
    set wrong [off_rest $switches end]
    if {[llength $wrong] > 0} {
        fail "not back at rest at the end of the run: [join $wrong {, }]"
    }

    set events [dict create]
    foreach k $stages {
        dict set events gnd_open_$k  [must $switches S_GND_$k off last  $rise $fall]
        dict set events cpl_close_$k [must $switches S_CPL_$k on  first $rise $fall]
        dict set events vdd_open_$k  [must $switches S_VDD_$k off last  $rise $fall]
        dict set events cpl_open_$k  [must $switches S_CPL_$k off last  $fall $end]
        dict set events gnd_close_$k [must $switches S_GND_$k on  first $fall $end]
        dict set events vdd_close_$k [must $switches S_VDD_$k on  first $fall $end]
        dict set events gnd_last_close_$k [must $switches S_GND_$k on last $fall $end]
    }

    set spacings [dict create]
    foreach k $stages {
        dict set spacings nonoverlap $k \
            [expr {[dict get $events cpl_close_$k] - [dict get $events gnd_open_$k]}]
        dict set spacings release_order $k \
            [expr {[dict get $events gnd_close_$k] - [dict get $events cpl_open_$k]}]
        if {$k > 1} {
            set below [expr {$k - 1}]
            dict set spacings handoff $k \
                [expr {[dict get $events cpl_close_$below] - [dict get $events vdd_open_$k]}]
            dict set spacings reclose $k \
                [expr {[dict get $events vdd_close_$k] - [dict get $events gnd_last_close_$below]}]
        }
    }

    set least [dict create]
    dict for {figure by_stage} $spacings {
        set worst ""
        dict for {k value} $by_stage {
            if {$worst eq "" || $value < [lindex $worst 1]} {
                set worst [list $k $value]
            }
        }
        dict set least $figure $worst
    }
    return [dict create rise $rise fall $fall events $events spacings $spacings least $least \
        peak_ratio [stress::peak_ratio $waves $vdd]]
}

proc events::report_timing {result} {
    variable stages
    dict with result {}
    puts "peak_ratio = [format %.4f $peak_ratio]"
    foreach figure {nonoverlap handoff release_order reclose} {
        lassign [dict get $least $figure] k value
        puts "${figure}_ns = [format %.4f [expr {$value * 1e9}]]"
        puts "${figure}_stage = $k"
    }
    foreach figure {nonoverlap handoff release_order reclose} {
        dict for {k value} [dict get $spacings $figure] {
            puts "${figure}_${k}_ns = [format %.4f [expr {$value * 1e9}]]"
        }
    }

    # event times from the edge of Enable that starts their sequence
    foreach k $stages {
        foreach name {gnd_open cpl_close vdd_open} {
            puts "${name}_${k}_ns = [format %.4f [expr {([dict get $events ${name}_$k] - $rise) * 1e9}]]"
        }
        foreach name {cpl_open gnd_close vdd_close} {
            puts "${name}_${k}_ns = [format %.4f [expr {([dict get $events ${name}_$k] - $fall) * 1e9}]]"
        }
    }
}

# ==============================================================================
# Enable low
# ==============================================================================

# From the start of the supply ramp to the first rise of EN: the largest
# VOUT, its time and the supply then, and every closing of an S_CPL as
# {time stage}. The waveforms must start at the foot of the ramp, within 1%
# of VDD, or the window would be cut short.
proc events::enable_low {waves thresholds} {
    variable stages
    set time [wave $waves time]
    if {[llength $time] < 2} {
        fail "the waveforms hold fewer than two points"
    }
    set supply [wave $waves vdd]
    set vdd [lindex $supply end]
    if {[lindex $supply 0] > 0.01 * $vdd} {
        fail "the waveforms start at [format %.4g [expr {[lindex $time 0] * 1e6}]] us with VDD at\
            [format %.4g [lindex $supply 0]] V, not at the foot of the supply ramp"
    }
    set rise [edge $time [wave $waves en] [expr {0.5 * $vdd}] rise [lindex $time 0] "EN"]

    set peak [list -1e9 0.0 0.0]
    foreach t $time v [wave $waves vout] s $supply {
        if {$t > $rise} {
            break
        }
        if {$v > [lindex $peak 0]} {
            set peak [list $v $t $s]
        }
    }

    set closings {}
    foreach k $stages {
        set drive [overdrive $waves $thresholds S_CPL $k]
        if {[lindex $drive 0] > 0} {
            lappend closings [list [lindex $time 0] $k]
        }
        foreach crossing [crossings $time $drive] {
            lassign $crossing at direction
            if {$direction eq "on" && $at < $rise} {
                lappend closings [list $at $k]
            }
        }
    }
    lassign $peak vout at supply_then
    return [dict create rise $rise vout $vout vout_at $at vout_vdd $supply_then \
        closings [lsort -real -index 0 $closings]]
}

proc events::report_enable_low {result} {
    dict with result {}
    puts "enlow_vout_mv = [format %.4f [expr {$vout * 1e3}]]"
    puts "enlow_vout_us = [format %.4f [expr {$vout_at * 1e6}]]"
    puts "enlow_vout_vdd = [format %.4f $vout_vdd]"
    puts "enlow_closings = [llength $closings]"
    foreach closing $closings {
        lassign $closing at k
        puts "# [format %9.4f [expr {$at * 1e6}]] us  S_CPL_$k closes with EN low"
    }
}

# ==============================================================================
# Order faults
# ==============================================================================

# Intervals in which a switch is closed, as {from to}, from its crossings and
# its state at the first point.
proc events::closed_intervals {switches name time} {
    set intervals {}
    set start [expr {[state_at $switches $name 0] eq "on" ? [lindex $time 0] : ""}]
    foreach crossing [dict get $switches $name crossings] {
        lassign $crossing at direction
        if {$direction eq "on"} {
            set start $at
        } elseif {$start ne ""} {
            lappend intervals [list $start $at]
            set start ""
        }
    }
    if {$start ne ""} {
        lappend intervals [list $start [lindex $time end]]
    }
    return $intervals
}

proc events::overlaps {first second} {
    set found {}
    foreach a $first {
        foreach b $second {
            set from [expr {max([lindex $a 0], [lindex $b 0])}]
            set to [expr {min([lindex $a 1], [lindex $b 1])}]
            if {$to > $from} {
                lappend found [list $from $to]
            }
        }
    }
    return [lsort -real -index 0 $found]
}

# Order faults as {time rule stage detail}:
#   short   S_GND_k and S_CPL_k closed together
#   handoff S_VDD_k and S_CPL_(k-1) closed together
#   clamp   S_VDD_k closed while A_k is lifted above VDD
#   rest    the pump not at rest at the end of the run
# Each interval counts once.
proc events::order_faults {waves thresholds} {
    variable stages
    variable lifted_share
    set time [wave $waves time]
    set vdd_wave [wave $waves vdd]
    set vdd [lindex $vdd_wave end]
    set switches [switches $waves $thresholds]
    set faults {}

    foreach k $stages {
        set gnd [closed_intervals $switches S_GND_$k $time]
        set cpl [closed_intervals $switches S_CPL_$k $time]
        foreach interval [overlaps $gnd $cpl] {
            lappend faults [list [lindex $interval 0] short $k \
                "S_GND_$k and S_CPL_$k closed for [format %.3f [expr {([lindex $interval 1] - [lindex $interval 0]) * 1e9}]] ns"]
        }
        if {$k > 1} {
            set below [expr {$k - 1}]
            set vdd_closed [closed_intervals $switches S_VDD_$k $time]
            set cpl_below [closed_intervals $switches S_CPL_$below $time]
            foreach interval [overlaps $vdd_closed $cpl_below] {
                lappend faults [list [lindex $interval 0] handoff $k \
                    "S_VDD_$k and S_CPL_$below closed for [format %.3f [expr {([lindex $interval 1] - [lindex $interval 0]) * 1e9}]] ns"]
            }
        }

        set inside 0
        set drive [dict get $switches S_VDD_$k drive]
        foreach t $time va [wave $waves xdut.a$k] supply $vdd_wave d $drive {
            set clamped [expr {$d > 0 && $va - $supply > $lifted_share * $vdd}]
            if {$clamped && !$inside} {
                lappend faults [list $t clamp $k \
                    "S_VDD_$k closed with A_$k [format %.3f [expr {$va - $supply}]] V above VDD"]
            }
            set inside $clamped
        }
    }

    set wrong [off_rest $switches end]
    if {[llength $wrong] > 0} {
        lappend faults [list [lindex $time end] rest 0 "not at rest at the end: [join $wrong {, }]"]
    }
    return [lsort -real -index 0 $faults]
}

# Enable pulses in, and sequences out: each opening of S_GND_1, which starts
# the last stage of a rise. S_CPL_1 is no count, because at ss_cold its one
# VDD of gate drive can sag under the threshold while it stays set.
proc events::pulse_counts {waves thresholds} {
    set vdd [lindex [wave $waves vdd] end]
    set level [expr {0.5 * $vdd}]
    set pulses 0
    set previous ""
    foreach v [wave $waves en] {
        if {$previous ne "" && $previous <= $level && $v > $level} {
            incr pulses
        }
        set previous $v
    }
    set switches [switches $waves $thresholds]
    set sequences 0
    foreach crossing [dict get $switches S_GND_1 crossings] {
        if {[lindex $crossing 1] eq "off"} {
            incr sequences
        }
    }
    return [list $pulses $sequences]
}

proc events::report_faults {faults pulses sequences} {
    puts "order_faults = [llength $faults]"
    puts "enable_pulses = $pulses"
    puts "sequences = $sequences"
    foreach fault $faults {
        lassign $fault at rule k detail
        puts "# [format %9.4f [expr {$at * 1e6}]] us  $rule  $detail"
    }
}

# ==============================================================================
# Main
# ==============================================================================

proc events::main {argv} {
    global env
    variable check_tolerance
    variable check_voltage
    set modes {}
    while {[llength $argv] > 0 && [lindex $argv 0] in {timing burst enable_low}} {
        lappend modes [lindex $argv 0]
        set argv [lrange $argv 1 end]
    }
    if {[llength $modes] == 0 || [llength $argv] ni {0 2}} {
        fail "usage: switch_events.tcl timing|burst|enable_low ... \[RAW LOG\]"
    }
    if {[llength $argv] == 2} {
        lassign $argv raw log
    } else {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            fail "SIGNOFF_DIR is not set; run through signoff or give MODE RAW LOG"
        }
        set raw [file join $env(SIGNOFF_DIR) [lindex $modes 0].raw]
        set log [file join $env(SIGNOFF_DIR) run.log]
    }
    set thresholds [thresholds $log]
    set waves [stress::read_raw $raw]

    foreach mode $modes {
        switch -- $mode {
            timing {
                set result [timing $waves $thresholds]
                report_timing $result
                set own [dict get $result events cpl_close_5]
                set meas [logged_figure $log check_scpl5_close_s]
                set difference [expr {abs($own - $meas)}]
                puts "check_scpl5_close_ps = [format %.4f [expr {$difference * 1e12}]]"
                if {$difference > $check_tolerance} {
                    fail "S_CPL_5 closes at [format %.6f [expr {$own * 1e9}]] ns here and at\
                        [format %.6f [expr {$meas * 1e9}]] ns by meas"
                }
            }
            burst {
                set faults [order_faults $waves $thresholds]
                report_faults $faults {*}[pulse_counts $waves $thresholds]
            }
            enable_low {
                set result [enable_low $waves $thresholds]
                report_enable_low $result
                set meas [logged_figure $log check_enlow_vout_v]
                set difference [expr {abs([dict get $result vout] - $meas)}]
                puts "check_enlow_vout_uv = [format %.4f [expr {$difference * 1e6}]]"
                if {$difference > $check_voltage} {
                    fail "VOUT peaks at [format %.6f [dict get $result vout]] V here and at\
                        [format %.6f $meas] V by meas"
                }
            }
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {events::main $argv} message options]} {
        if {[dict get $options -errorcode] ni {EVENTS STRESS}} {
            set message "switch_events: internal error: $message"
        }
        puts stderr $message
        exit 1
    }
}
