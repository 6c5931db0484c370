# ------------------------------------------------------------------------------
# test_switch_events.tcl   switch events, timing figures and order faults
# ------------------------------------------------------------------------------

source [file join $top benches switch_events.tcl]

set events_work [file join $work switch_events]
file mkdir $events_work

set events_vdd 0.8
set events_th  {vth_sgnd 0.60 vth_svdd 0.65 vth_scpl 0.70}

# ==============================================================================
# Synthetic waveforms
# ==============================================================================

# Overdrive of a switch at time t (ns): +-0.2 V in its states, and linear over
# 1 ns centred on each change, so the crossing lies exactly on the change.
proc events_overdrive {state changes t} {
    set level [expr {$state eq "on" ? 0.2 : -0.2}]
    foreach change $changes {
        lassign $change at next
        set to [expr {$next eq "on" ? 0.2 : -0.2}]
        if {$t <= $at - 0.5} {
            return $level
        }
        if {$t < $at + 0.5} {
            return [expr {$level + ($to - $level) * ($t - $at + 0.5)}]
        }
        set level $to
    }
    return $level
}

# Waveforms of the pump from switch changes (name -> {{t_ns on|off} ...}),
# Enable edges in ns, an end time, and A nodes given as name -> proc of t.
# Every switch rests as with Enable low unless its changes say otherwise.
proc events_build {changes en_rise en_fall end {initial {}} {lifted {}}} {
    global events_vdd events_th
    set times {}
    for {set t 0} {$t <= $end} {incr t 10} {
        lappend times [expr {double($t)}]
    }
    dict for {name list} $changes {
        foreach change $list {
            set at [lindex $change 0]
            lappend times [expr {$at - 0.5}] [expr {$at + 0.5}]
        }
    }
    foreach edge [list $en_rise $en_fall] {
        if {$edge > $end} {
            continue
        }
        lappend times [expr {$edge - 0.5}] [expr {$edge + 0.5}]
    }
    set times [lsort -real -unique $times]

    set waves [dict create]
    dict set waves time [lmap t $times {expr {$t * 1e-9}}]
    dict set waves vdd [lrepeat [llength $times] $events_vdd]
    dict set waves vout [lrepeat [llength $times] 0.0]
    dict set waves en [lmap t $times {
        expr {$events_vdd * min(1.0, max(0.0, min($t - $en_rise + 0.5, $en_fall + 0.5 - $t)))}
    }]
    foreach k {1 2 3 4 5} {
        set a [lmap t $times {
            expr {[dict exists $lifted $k] ? [[dict get $lifted $k] $t] : $events_vdd}
        }]
        dict set waves xdut.a$k $a
        if {$k < 5} {
            dict set waves xdut.o$k [lrepeat [llength $times] 0.0]
        }
        foreach {kind net vth rest} {S_GND xdut.cgnd$k vth_sgnd on S_CPL xdut.xs$k.g2 vth_scpl off
                                     S_VDD xdut.xs$k.g1 vth_svdd on} {
            set name ${kind}_$k
            set state [expr {[dict exists $initial $name] ? [dict get $initial $name] : $rest}]
            set list [expr {[dict exists $changes $name] ? [dict get $changes $name] : {}}]
            set threshold [dict get $events_th $vth]
            set gate {}
            foreach t $times va $a {
                set drive [events_overdrive $state $list $t]
                if {$kind eq "S_GND"} {
                    lappend gate [expr {$drive + $threshold}]
                } else {
                    lappend gate [expr {max($va, $events_vdd) - $drive - $threshold}]
                }
            }
            dict set waves [subst $net] $gate
        }
    }
    return $waves
}

# A whole pulse in order. Enable rises at 100 ns and falls at 600 ns. On the
# rise stage k starts at 110 + 50 (5 - k) ns, S_CPL closes nonoverlap_k
# later and S_VDD opens 20 ns after that. On the fall stage k starts at
# 610 + 150 (k - 1) ns, S_CPL opens 2 ns later and S_GND closes release_k
# after that.
proc events_pulse {nonoverlap release} {
    set changes [dict create]
    foreach k {1 2 3 4 5} {
        set start [expr {110 + 50 * (5 - $k)}]
        set close [expr {$start + [dict get $nonoverlap $k]}]
        set fall [expr {610 + 150 * ($k - 1)}]
        dict lappend changes S_GND_$k [list $start off] [list [expr {$fall + 2 + [dict get $release $k]}] on]
        dict lappend changes S_CPL_$k [list $close on] [list [expr {$fall + 2}] off]
        dict lappend changes S_VDD_$k [list [expr {$close + 20}] off] [list $fall on]
    }
    return $changes
}

# Expected figures of events_pulse: handoff_k = 30 + n_(k-1) - n_k and
# reclose_k = 148 - r_(k-1), each the least over the stages.
proc events_expected {nonoverlap release} {
    set least [dict create]
    foreach figure {nonoverlap release_order handoff reclose} {
        set best ""
        foreach k {1 2 3 4 5} {
            switch $figure {
                nonoverlap    { set value [dict get $nonoverlap $k] }
                release_order { set value [dict get $release $k] }
                handoff {
                    if {$k == 1} continue
                    set value [expr {30 + [dict get $nonoverlap [expr {$k - 1}]] - [dict get $nonoverlap $k]}]
                }
                reclose {
                    if {$k == 1} continue
                    set value [expr {148 - [dict get $release [expr {$k - 1}]]}]
                }
            }
            if {$best eq "" || $value < [lindex $best 1]} {
                set best [list $k $value]
            }
        }
        dict set least $figure $best
    }
    return $least
}

proc events_case {name body} {
    if {[catch {uplevel 1 $body} message]} {
        result switch_events:$name 0 $message
    } else {
        result switch_events:$name 1
    }
}

proc events_refused {name text body} {
    set code [catch {uplevel 1 $body} message options]
    set ok [expr {$code == 1 && [dict get $options -errorcode] in {EVENTS STRESS}
        && [string first $text $message] >= 0}]
    result switch_events:$name $ok "expected a refusal naming '$text', got ($code) $message"
}

proc events_near {what found expected} {
    if {abs($found - $expected) > 1e-6} {
        error "$what: $found in place of $expected"
    }
}

# ==============================================================================
# Timing figures against the expected ones
# ==============================================================================

# The least stage of each figure differs between the two orders.
set events_orders {
    first_low  {1 7 2 4 3 8 4 6 5 9} {1 21 2 25 3 22 4 30 5 24}
    last_low   {1 9 2 8 3 6 4 7 5 3} {1 30 2 22 3 26 4 24 5 20}
}
foreach {name nonoverlap release} $events_orders {
    events_case timing_$name {
        set waves [events_build [events_pulse $nonoverlap $release] 100 600 1500]
        set result [events::timing $waves $events_th]
        dict for {figure expected} [events_expected $nonoverlap $release] {
            lassign [dict get $result least $figure] k value
            if {$k != [lindex $expected 0]} {
                error "$figure: least at stage $k in place of [lindex $expected 0]"
            }
            events_near $figure [expr {$value * 1e9}] [lindex $expected 1]
        }
        events_near cpl_close_5 [expr {[dict get $result events cpl_close_5] * 1e9}] \
            [expr {110 + [dict get $nonoverlap 5]}]
    }
}

# An S_GND that closes again for 1 ns after S_CPL has closed is an overlap,
# and its figure turns negative.
events_case timing_glitch {
    set nonoverlap {1 7 2 4 3 8 4 6 5 9}
    set release {1 21 2 25 3 22 4 30 5 24}
    set changes [events_pulse $nonoverlap $release]
    set close [expr {110 + 50 * 2 + 8}]
    dict set changes S_GND_3 [linsert [dict get $changes S_GND_3] 1 \
        [list [expr {$close + 1}] on] [list [expr {$close + 2}] off]]
    set result [events::timing [events_build $changes 100 600 1500] $events_th]
    lassign [dict get $result least nonoverlap] k value
    if {$k != 3} {
        error "least at stage $k in place of 3"
    }
    events_near nonoverlap [expr {$value * 1e9}] -2.0
}

# S_CPL_2 closed when Enable rises
events_refused timing_not_at_rest "S_CPL_2" {
    set changes [events_pulse {1 7 2 4 3 8 4 6 5 9} {1 21 2 25 3 22 4 30 5 24}]
    events::timing [events_build $changes 100 600 1500 {S_CPL_2 on}] $events_th
}

events_refused timing_never_closes "S_CPL_1 never closes" {
    set changes [events_pulse {1 7 2 4 3 8 4 6 5 9} {1 21 2 25 3 22 4 30 5 24}]
    dict set changes S_CPL_1 {}
    events::timing [events_build $changes 100 600 1500] $events_th
}

events_refused timing_missing_vector "xdut.xs4.g1" {
    set waves [events_build [events_pulse {1 7 2 4 3 8 4 6 5 9} {1 21 2 25 3 22 4 30 5 24}] 100 600 1500]
    events::timing [dict remove $waves xdut.xs4.g1] $events_th
}

events_refused timing_no_fall "EN never falls" {
    set waves [events_build [events_pulse {1 7 2 4 3 8 4 6 5 9} {1 21 2 25 3 22 4 30 5 24}] 100 2000 1500]
    events::timing $waves $events_th
}

# ==============================================================================
# Order faults
# ==============================================================================

set events_in_order [events_pulse {1 7 2 4 3 8 4 6 5 9} {1 21 2 25 3 22 4 30 5 24}]

events_case order_none {
    set faults [events::order_faults [events_build $events_in_order 100 600 1500] $events_th]
    if {[llength $faults] != 0} {
        error "[llength $faults] faults in an ordered pulse: $faults"
    }
}

# One sweep point with a planted out-of-order event: S_CPL_3 closes 3 ns
# before S_GND_3 opens.
events_case order_planted {
    set changes $events_in_order
    dict set changes S_CPL_3 [lreplace [dict get $changes S_CPL_3] 0 0 {207 on}]
    set faults [events::order_faults [events_build $changes 100 600 1500] $events_th]
    if {[llength $faults] != 1 || [lindex $faults 0 1] ne "short" || [lindex $faults 0 2] != 3} {
        error "faults $faults in place of one short at stage 3"
    }
    events_near start [expr {[lindex $faults 0 0] * 1e9}] 207.0
}

# S_VDD_4 opening after S_CPL_3 closes, by 1 ps and by nothing
foreach {name late count} {handoff_past 0.001 1 handoff_touching 0.0 0} {
    events_case order_$name {
        set changes $events_in_order
        set close [expr {110 + 50 * 2 + 8}]
        dict set changes S_VDD_4 [lreplace [dict get $changes S_VDD_4] 0 0 [list [expr {$close + $late}] off]]
        set faults [events::order_faults [events_build $changes 100 600 1500] $events_th]
        if {[llength $faults] != $count} {
            error "[llength $faults] faults in place of $count: $faults"
        }
        if {$count == 1 && [lindex $faults 0 1] ne "handoff"} {
            error "fault [lindex $faults 0] is no handoff"
        }
    }
}

# A_2 lifted by just over and just under half of VDD while S_VDD_2 is closed
proc events_lift_over {t} {
    expr {$t >= 300 && $t <= 320 ? 0.8 + 0.401 : 0.8}
}
proc events_lift_under {t} {
    expr {$t >= 300 && $t <= 320 ? 0.8 + 0.399 : 0.8}
}
foreach {name lift count} {clamp_past events_lift_over 1 clamp_inside events_lift_under 0} {
    events_case order_$name {
        set faults [events::order_faults [events_build {} 100 600 1500 {} [list 2 $lift]] $events_th]
        if {[llength $faults] != $count} {
            error "[llength $faults] faults in place of $count: $faults"
        }
        if {$count == 1 && [lrange [lindex $faults 0] 1 2] ne {clamp 2}} {
            error "fault [lindex $faults 0] is no clamp at stage 2"
        }
    }
}

events_case order_not_at_rest {
    set changes $events_in_order
    dict set changes S_VDD_5 [lrange [dict get $changes S_VDD_5] 0 0]
    set faults [events::order_faults [events_build $changes 100 600 1500] $events_th]
    if {[llength $faults] != 1 || [lindex $faults 0 1] ne "rest"} {
        error "faults $faults in place of one rest"
    }
}

# ==============================================================================
# Enable low
# ==============================================================================

# Waves of events_build with the supply ramped from zero over the first
# 50 ns and VOUT given as a list of {t_ns volts} corners.
proc events_ramped {changes en_rise corners {initial {}}} {
    global events_vdd
    set waves [events_build $changes $en_rise 600 1500 $initial]
    set times [lmap t [dict get $waves time] {expr {$t * 1e9}}]
    dict set waves vdd [lmap t $times {expr {$events_vdd * min(1.0, $t / 50.0)}}]
    set vout {}
    foreach t $times {
        set v 0.0
        set previous {0 0.0}
        foreach corner [concat $corners [list [list 1e9 0.0]]] {
            lassign $previous t0 v0
            lassign $corner t1 v1
            if {$t >= $t0 && $t <= $t1} {
                set v [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
            set previous $corner
        }
        lappend vout $v
    }
    dict set waves vout $vout
    return $waves
}

events_case enlow_quiet {
    set result [events::enable_low [events_ramped $events_in_order 100 {}] $events_th]
    if {[llength [dict get $result closings]] != 0 || [dict get $result vout] != 0.0} {
        error "closings [dict get $result closings], VOUT [dict get $result vout] V in a quiet wake"
    }
}

# Two bumps of VOUT before EN rises, the larger first and last, and a larger
# one after the rise that lies outside the window
foreach {name corners peak at} {
    larger_first {{15 0} {20 0.045} {25 0} {65 0} {70 0.030} {75 0} {300 0} {310 0.5} {320 0}} 0.045 20
    larger_last  {{15 0} {20 0.030} {25 0} {65 0} {70 0.045} {75 0} {300 0} {310 0.5} {320 0}} 0.045 70
} {
    events_case enlow_vout_$name {
        set result [events::enable_low [events_ramped {} 100 $corners] $events_th]
        events_near vout [dict get $result vout] $peak
        events_near vout_at [expr {[dict get $result vout_at] * 1e9}] $at
        events_near vout_vdd [dict get $result vout_vdd] [expr {0.8 * min(1.0, $at / 50.0)}]
    }
}

# S_CPL_4 closing 1 ns before and 1 ns after EN crosses VDD/2 at 100 ns,
# and S_CPL_2 closed from the first point
foreach {name changes initial expected} {
    inside  {S_CPL_4 {{99 on} {99.8 off}}}   {}          {4}
    outside {S_CPL_4 {{101 on} {102 off}}}   {}          {}
    first   {S_CPL_2 {{30 off}}}             {S_CPL_2 on} {2}
    two     {S_CPL_5 {{40 on} {45 off}} S_CPL_3 {{20 on} {25 off}}} {} {3 5}
} {
    events_case enlow_closing_$name {
        set result [events::enable_low [events_ramped $changes 100 {} $initial] $events_th]
        set stages [lmap closing [dict get $result closings] {lindex $closing 1}]
        if {$stages ne $expected} {
            error "closings at stages {$stages} in place of {$expected}"
        }
    }
}

events_refused enlow_no_ramp "not at the foot of the supply ramp" {
    events::enable_low [events_build $events_in_order 100 600 1500] $events_th
}

events_refused enlow_late_start "not at the foot of the supply ramp" {
    set waves [events_ramped $events_in_order 100 {}]
    foreach name [dict keys $waves] {
        dict set waves $name [lrange [dict get $waves $name] 3 end]
    }
    events::enable_low $waves $events_th
}

events_refused enlow_no_vout "v(vout)" {
    events::enable_low [dict remove [events_ramped $events_in_order 100 {}] vout] $events_th
}

events_refused enlow_no_rise "EN never rises" {
    events::enable_low [events_ramped {} 2000 {}] $events_th
}

# ==============================================================================
# Files
# ==============================================================================

# A run folder with a raw file written from waves and an ngspice log.
proc events_files {name waves log_lines} {
    global events_work
    set raw [stress_raw events_$name [dict create time [dict get $waves time] {*}[dict remove $waves time]]]
    set log [file join $events_work $name.log]
    set fd [open $log w]
    puts $fd [join $log_lines \n]
    close $fd
    return [list $raw $log]
}

proc events_main {args} {
    return [exec tclsh benches/switch_events.tcl {*}$args 2>@1]
}

set events_log {
    "vth_sgnd = 6.0000000000e-01"
    "vth_svdd = 6.5000000000e-01"
    "vth_scpl = 7.0000000000e-01"
    "check_scpl5_close_s         =  1.190000e-07"
}
set events_waves [events_build $events_in_order 100 600 1500]

events_case main_timing {
    lassign [events_files main $events_waves $events_log] raw log
    set output [events_main timing $raw $log]
    if {![regexp -line {^nonoverlap_ns = 4\.0000$} $output] || ![regexp -line {^nonoverlap_stage = 2$} $output]} {
        error "unexpected output: [string range $output 0 300]"
    }
}

# The meas time 5 ps off the own crossing
events_case main_check_off {
    lassign [events_files check_off $events_waves [lreplace $events_log 3 3 \
        "check_scpl5_close_s         =  1.190050e-07"]] raw log
    if {![catch {events_main timing $raw $log} output] || ![string match "*by meas*" $output]} {
        error "accepted a meas time 5 ps off: $output"
    }
}

set events_enlow_waves [events_ramped $events_in_order 100 {{20 0} {30 0.012} {40 0}}]

events_case main_timing_enable_low {
    lassign [events_files main_enable_low $events_enlow_waves \
        [concat $events_log {"check_enlow_vout_v = 1.200000e-02"}]] raw log
    set output [events_main timing enable_low $raw $log]
    if {![regexp -line {^nonoverlap_ns = 4\.0000$} $output] || ![regexp -line {^enlow_closings = 0$} $output]
            || ![regexp -line {^enlow_vout_mv = 12\.0000$} $output]} {
        error "unexpected output: [string range $output 0 300]"
    }
}

# The meas peak 2 uV off the own one, and no meas line
foreach {name line text} {
    off     {"check_enlow_vout_v = 1.200200e-02"} "by meas"
    missing {}                                    "check_enlow_vout_v"
} {
    events_case main_enlow_check_$name {
        lassign [events_files enlow_check_$name $events_enlow_waves [concat $events_log $line]] raw log
        if {![catch {events_main enable_low $raw $log} output] || ![string match "*$text*" $output]} {
            error "accepted the VOUT check '$line': $output"
        }
    }
}

events_case main_bad_mode {
    lassign [events_files bad_mode $events_waves $events_log] raw log
    if {![catch {events_main timing wake $raw $log} output] || ![string match "*usage:*" $output]} {
        error "accepted the unknown mode 'wake': $output"
    }
}

events_case main_burst {
    lassign [events_files burst $events_waves $events_log] raw log
    set output [events_main burst $raw $log]
    if {![regexp -line {^order_faults = 0$} $output] || ![regexp -line {^enable_pulses = 1$} $output]
            || ![regexp -line {^sequences = 1$} $output]} {
        error "unexpected output: [string range $output 0 300]"
    }
}

foreach {name lines text} {
    no_threshold {"vth_sgnd = 0.6" "vth_scpl = 0.7"}   "vth_svdd"
    garbled      {"vth_sgnd = 0.6" "vth_svdd = nan" "vth_scpl = 0.7"} "vth_svdd = nan"
} {
    events_refused log_$name $text {
        lassign [events_files $name $events_waves $lines] raw log
        events::thresholds $log
    }
}

events_refused log_missing "no ngspice log" {
    events::thresholds [file join $events_work absent.log]
}

events_refused raw_garbled "cannot read the value" {
    events::main [list burst tests/cases/switch_events_garbled.waves [lindex [events_files garbled_raw $events_waves $events_log] 1]]
}

events_refused raw_missing "no waveform file" {
    events::main [list timing [file join $events_work absent.raw] [lindex [events_files missing_raw $events_waves $events_log] 1]]
}
