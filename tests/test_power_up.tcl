# ------------------------------------------------------------------------------
# test_power_up.tcl   wake, end power and rest distance of the power-up bench
# ------------------------------------------------------------------------------

source [file join $top benches power_up.tcl]

set power_up_work [file join $work power_up]
file mkdir $power_up_work

# Writes an ascii raw file of the vectors given as name {values} (tests/raw_file.tcl).
proc power_up_raw {name vectors} {
    global power_up_work
    return [raw_file $power_up_work $name $vectors]
}

# one case a body
proc power_up_case {name body} {
    if {[catch {uplevel 1 $body} message]} {
        result power_up:$name 0 $message
    } else {
        result power_up:$name 1
    }
}

# Runs a body that must fail as the bench fails: errorcode STRESS and a
# message from power_up.
proc power_up_refused {name text body} {
    set code [catch {uplevel 1 $body} message options]
    set ok [expr {$code == 1 && [dict get $options -errorcode] eq "STRESS"
        && [string match "power_up: *" $message] && [string first $text $message] >= 0}]
    result power_up:$name $ok "expected a power_up refusal naming '$text', got ($code) $message"
}

# to a part in 1e9
proc power_up_near {what found expected} {
    if {![string is double -strict $found] || abs($found - $expected) > 1e-9 * max(1e-12, abs($expected))} {
        error "$what: $found in place of $expected"
    }
}

proc power_up_expect {what found expected} {
    if {$found ne $expected} {
        error "$what: '$found' in place of '$expected'"
    }
}

# Pump waveforms with every A_k on the same list unless tops names others.
proc power_up_waves {time vdd vout top {tops {}}} {
    set waves [dict create time $time vdd $vdd vout $vout]
    foreach k {1 2 3 4 5} {
        dict set waves xdut.a$k $top
    }
    foreach {net values} $tops {
        dict set waves $net $values
    }
    return $waves
}

# ==============================================================================
# Wake
# ==============================================================================

# Ramp to 1.2 V over 1 us. VOUT is under 40 mV from 2.0 us and A_1, A_2,
# A_4, A_5 are within 10 mV of VDD from 2.0 us, but A_3 is still 20 mV off
# there, so the pump rests from 2.5 us: 1.5 us after the ramp.
set power_up_time {0 0.5e-6 1.0e-6 1.5e-6 2.0e-6 2.5e-6 3.0e-6}
set power_up_vdd  {0 0.6 1.2 1.2 1.2 1.2 1.2}
set power_up_vout {0 0 0.3 0.1 0.02 0.01 0.01}
set power_up_top  {0 0.6 1.0 1.15 1.195 1.2 1.2}
set power_up_late {0 0.6 1.0 1.15 1.18 1.2 1.2}
power_up_case wake_hand {
    set waves [power_up_waves $power_up_time $power_up_vdd $power_up_vout $power_up_top \
        [list xdut.a3 $power_up_late]]
    power_up_near wake [power_up::wake $waves 1.2 1e-6] 1.5e-6
}

# Rest edges: the sample at the end of the ramp holds the value under test
# and the two after it are at rest, so the wake is 0 at rest and 1 us if not.
foreach {name net value wake} {
    top_inside    xdut.a2 1.1901 0
    top_past      xdut.a2 1.1899 1e-6
    top_above     xdut.a4 1.2101 1e-6
    output_inside vout    0.039  0
    output_past   vout    0.041  1e-6
} {
    power_up_case wake_$name {
        set waves [power_up_waves {0 1e-6 2e-6 3e-6} {0 1.2 1.2 1.2} {0 0 0 0} {0 1.2 1.2 1.2}]
        dict set waves $net [lreplace [dict get $waves $net] 1 1 $value]
        power_up_near wake [power_up::wake $waves 1.2 1e-6] $wake
    }
}

# At rest at 1 and 2 us, A_5 drops 100 mV at 3 us, at rest again from 4 us
power_up_case wake_leaves_rest {
    set waves [power_up_waves {0 1e-6 2e-6 3e-6 4e-6 5e-6} {0 1.2 1.2 1.2 1.2 1.2} \
        {0 0 0 0 0 0} {0 1.2 1.2 1.2 1.2 1.2} {xdut.a5 {0 1.2 1.2 1.1 1.2 1.2}}]
    power_up_near wake [power_up::wake $waves 1.2 1e-6] 3e-6
}

# never at rest
power_up_refused wake_never_rests "not at rest" {
    power_up::wake [power_up_waves {0 1e-6 2e-6 3e-6} {0 1.2 1.2 1.2} {0 0.1 0.1 0.1} \
        {0 1.2 1.2 1.2}] 1.2 1e-6
}

# a stage missing
power_up_refused wake_missing_vector "xdut.a3" {
    set waves [power_up_waves {0 1e-6 2e-6 3e-6} {0 1.2 1.2 1.2} {0 0 0 0} {0 1.2 1.2 1.2}]
    power_up::wake [dict remove $waves xdut.a3] 1.2 1e-6
}

# ==============================================================================
# End power
# ==============================================================================

# Power is -V I: ngspice gives the current into the source's plus pin.
# 1 mA at 0.5 us lies before the window and must not count; over the window
# 1.2 V x 25 nA = 30 nW.
power_up_case power_constant {
    set waves [dict create time {0 0.5e-6 1.0e-6 1.25e-6 1.5e-6} vdd {0 1.2 1.2 1.2 1.2} \
        i(vdd) {0 -1e-3 -25e-9 -25e-9 -25e-9}]
    power_up_near power [power_up::end_power $waves 0.5e-6] 30e-9
}

# 10 nA from 1.0 to 1.2 us, then 10 to 40 nA up to 1.5 us, at 1.2 V:
# (12 nW x 0.2 us + 30 nW x 0.3 us) / 0.5 us = 22.8 nW
power_up_case power_changing {
    set waves [dict create time {0 1.0e-6 1.2e-6 1.5e-6} vdd {1.2 1.2 1.2 1.2} \
        i(vdd) {0 -10e-9 -10e-9 -40e-9}]
    power_up_near power [power_up::end_power $waves 0.5e-6] 22.8e-9
}

# The window starts between two samples: 0 to 100 nA from 0.5 to 1.5 us is
# 50 to 100 nA over the window, 75 nA x 1.2 V = 90 nW.
power_up_case power_window_between_samples {
    set waves [dict create time {0 0.5e-6 1.5e-6} vdd {1.2 1.2 1.2} i(vdd) {0 0 -100e-9}]
    power_up_near power [power_up::end_power $waves 0.5e-6] 90e-9
}

# no supply current
power_up_refused power_no_current "i(vdd)" {
    power_up::end_power [dict create time {0 1e-6} vdd {1.2 1.2}] 0.5e-6
}

# ==============================================================================
# Distance to the rest state
# ==============================================================================

# xdut.a1 ends 3 mV from the rest state, vout 7 mV; both orders of the nets
set power_up_end  [dict create time {0 1e-6} xdut.a1 {0 1.197} vout {0.5 0.012}]
set power_up_rest [dict create xdut.a1 1.2 vout 0.005]
foreach {name nets} {
    larger_last  {xdut.a1 vout}
    larger_first {vout xdut.a1}
} {
    power_up_case distance_$name {
        lassign [power_up::distance $power_up_end $power_up_rest $nets] gap net
        power_up_near gap $gap 7e-3
        power_up_expect net $net vout
    }
}

# net missing from the rest state
power_up_refused distance_missing_net "xdut.a1" {
    power_up::distance $power_up_end [dict create vout 0.005] {xdut.a1 vout}
}

# ==============================================================================
# Figures without a run
# ==============================================================================

set power_up_netlist tests/cases/power_up_pump.spice

# exit code and output
proc power_up_command {args} {
    return [script_run benches/power_up.tcl {*}$args]
}

# Every net the bench reads: the PMOS of power_up_pump.spice on vout, en,
# xdut.a1 and vdd, and the nets of the pump's well include. Each ramp net
# holds its value of values, or of rest where values names none.
set power_up_nets [stress::nets_of \
    [stress::devices_of $power_up_netlist pulse_pump "xdut en vout vdd 0 pulse_pump"] \
    [stress::junctions_of netlist/pulse_pump_wells.spice]]
proc power_up_set {nets values rest} {
    set vectors [dict create]
    foreach net $nets {
        dict set vectors $net [expr {[dict exists $values $net] ? [dict get $values $net] : $rest}]
    }
    return $vectors
}

# The waves of wake_hand, where the pump rests 1.5 us after the ramp. The
# supply draws 20 nA at 2.5 us and 30 nA at 3.0 us, at 1.2 V: 30 nW. The run
# ends 6 mV above the rest state at vout, 2 mV at xdut.a3, and the opposite
# nodeset leaves xdut.mid2 at 0.5 V.
set power_up_ramp [dict merge [dict create time $power_up_time] [power_up_set $power_up_nets \
    [list vdd $power_up_vdd vout $power_up_vout xdut.a1 $power_up_top xdut.a2 $power_up_top \
        xdut.a3 $power_up_late xdut.a4 $power_up_top xdut.a5 $power_up_top] \
    [lrepeat [llength $power_up_time] 0]]]
dict set power_up_ramp i(vdd) {0 -1e-6 -1e-6 -1e-7 -5e-8 -2e-8 -3e-8}
set power_up_state [list vdd 1.2 vout 0.004 xdut.a1 1.2 xdut.a2 1.2 xdut.a3 1.198 \
    xdut.a4 1.2 xdut.a5 1.2]
set power_up_raws [list \
    [power_up_raw command_ramp $power_up_ramp] \
    [power_up_raw command_rest [power_up_set $power_up_nets $power_up_state 0]] \
    [power_up_raw command_opposite [power_up_set $power_up_nets \
        [dict replace $power_up_state xdut.mid2 0.5] 0]]]

lassign [power_up_command $power_up_netlist {*}$power_up_raws 1.2 1u] code output
result power_up:command_report [expr {$code == 0
    && [regexp -line {^wake_us = 1\.5000$} $output]
    && [regexp -line {^power_nw = 30\.000$} $output]
    && [regexp -line {^rest_gap_mv = 6\.0000$} $output]
    && [regexp -line {^op_split_mv = 500\.0000$} $output]
    && [regexp -line {^# farthest from the rest state: vout,} $output]
    && [regexp -line {^# operating points from opposite nodesets differ most at xdut\.mid2,} $output]}] \
    "exit $code: $output"

# garbled and missing raw files
foreach {name raw} {
    command_garbled tests/cases/power_up_garbled.waves
    command_missing tests/cases/power_up_none.waves
} {
    lassign [power_up_command $power_up_netlist $raw {*}[lrange $power_up_raws 1 2] 1.2 1u] code output
    result power_up:$name [expr {$code != 0 && ![regexp -line {^wake_us = } $output]}] \
        "exit $code: $output"
}
