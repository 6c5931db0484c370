# ------------------------------------------------------------------------------
# test_stress.tcl   terminal-pair stress and well junctions
# ------------------------------------------------------------------------------

source [file join $top benches stress.tcl]

set stress_work [file join $work stress]
file mkdir $stress_work

# Writes an ascii raw file of the vectors given as name {values} (tests/raw_file.tcl).
proc stress_raw {name vectors} {
    global stress_work
    return [raw_file $stress_work $name $vectors]
}

# Worst device of a netlist case against a raw file.
proc stress_worst {netlist instance raw} {
    set devices [stress::devices_of tests/cases/$netlist.spice \
        [lindex $instance end] $instance]
    return [stress::stress $devices [stress::read_raw $raw]]
}

# Runs a body that must fail with a stress error naming the given text.
proc stress_refused {name text body} {
    set code [catch {uplevel 1 $body} message options]
    set ok [expr {$code == 1 && [dict get $options -errorcode] eq "STRESS"
        && [string first $text $message] >= 0}]
    result stress:$name $ok "expected a refusal naming '$text', got ($code) $message"
}

proc stress_case {name body} {
    if {[catch {uplevel 1 $body} message]} {
        result stress:$name 0 $message
    } else {
        result stress:$name 1
    }
}

proc stress_expect {what found expected} {
    if {$found ne $expected} {
        error "$what: '$found' in place of '$expected'"
    }
}

proc stress_near {what found expected} {
    if {abs($found - $expected) > 1e-9 * max(1.0, abs($expected))} {
        error "$what: $found in place of $expected"
    }
}

# ==============================================================================
# One device at a known bias
# ==============================================================================

# stress_bias.waves puts d, g and b through three points with s on ground. By
# hand the pairs reach g-s 3.0, g-d 2.0, g-b 2.9, d-s 2.0, d-b 2.5 and
# s-b 0.5 V, so g-s sets the ratio 3.0 / 3.3 = 0.90909 at 2 ns.
stress_case bias {
    set worst [stress_worst stress_single "xdut d g 0 b single" tests/cases/stress_bias.waves]
    stress_near ratio [dict get $worst ratio] [expr {3.0 / 3.3}]
    stress_expect device [dict get $worst device] xdut.xm1
    stress_expect pair [dict get $worst pair] g-s
    stress_near time [dict get $worst time] 2e-9
    set waves [stress::read_raw tests/cases/stress_bias.waves]
    foreach {a b volts} {d b 2.5 g d 2.0 b 0 0.1 0 b 0.5 g b 2.9} {
        stress_near "$a-$b" [lindex [stress::largest_difference $waves $a $b] 0] $volts
    }
}

# Node names of nested instances, lower case and joined by dots
stress_case flat_names {
    set devices [stress::devices_of tests/cases/stress_pair.spice stack \
        "XDUT top_net g2 g3 0 stack"]
    set names [lmap device $devices {dict get $device name}]
    stress_expect names $names {xdut.xpair.xmn2 xdut.xpair.xmn3}
    stress_expect mn3 [dict get [lindex $devices 1] pins] {d top_net g g3 s xdut.mid b xdut.mid}
    stress_expect mn2 [dict get [lindex $devices 0] pins] {d xdut.mid g g2 s 0 b 0}
}

# ==============================================================================
# Rating edges
# ==============================================================================

foreach {name gate} {inside 3.29 past 3.31} {
    set raw [stress_raw rating_$name [dict create time {0 1e-9} d {0 0} g [list 0 $gate] b {0 0}]]
    stress_case rating_$name {
        set worst [stress_worst stress_single "xdut d g 0 b single" $raw]
        stress_near ratio [dict get $worst ratio] [expr {$gate / 3.3}]
        if {($name eq "inside") != ([dict get $worst ratio] < 1.0)} {
            error "ratio [dict get $worst ratio] on the wrong side of 1"
        }
    }
}

# A negative gate counts by its magnitude
set raw [stress_raw rating_negative {time {0 1e-9} d {0 0} g {0 -3.31} b {0 0}}]
stress_case rating_negative {
    set worst [stress_worst stress_single "xdut d g 0 b single" $raw]
    stress_near ratio [dict get $worst ratio] [expr {3.31 / 3.3}]
}

# ==============================================================================
# Worst of unequal devices, in both orders
# ==============================================================================

# XTHICK sees high - 0 against 3.3 V, XTHIN low - 0 against 1.65 V and the
# MIM high - low against 15 V.
foreach {name high low worst_device worst_pair ratio} {
    thick_worse 3.0 0.9 xdut.xthick g-d 0.909090909
    thin_worse  2.0 1.6 xdut.xthin  g-s 0.96969697
} {
    set raw [stress_raw two_$name [dict create time {0 1e-9} high [list 0 $high] low [list 0 $low] mid {0 0}]]
    stress_case two_$name {
        set worst [stress_worst stress_two "xdut high low mid two" $raw]
        stress_expect device [dict get $worst device] $worst_device
        stress_expect pair [dict get $worst pair] $worst_pair
        stress_near ratio [dict get $worst ratio] $ratio
    }
}

set raw [stress_raw mim {time {0 1e-9} high {0 0} low {0 -7.5} mid {0 0}}]
stress_case mim {
    set worst [stress_worst stress_two "xdut high low mid two" $raw]
    set row [lsearch -inline -index 0 [dict get $worst table] xdut.xplate]
    stress_expect pair [lindex $row 2] top-bot
    stress_near ratio [lindex $row 5] 0.5
}

# ==============================================================================
# Bulk moved to VSS
# ==============================================================================

# VOUT at 4.2 V, the mid node at 2.0 V: MN3 sees d-s 2.2 V on its own well
# and d-b 4.2 V with its bulk on VSS.
set raw [stress_raw moved {time {0 1e-9} top {0 4.2} g2 {0 0} g3 {0 2.4} xdut.mid {0 2.0}}]
foreach {name netlist pair volts} {
    in_well stress_pair       d-s 2.2
    moved   stress_pair_moved d-b 4.2
} {
    stress_case bulk_$name {
        set worst [stress_worst $netlist "xdut top g2 g3 0 stack" $raw]
        stress_expect device [dict get $worst device] xdut.xpair.xmn3
        stress_expect pair [dict get $worst pair] $pair
        stress_near volts [dict get $worst volts] $volts
    }
}

# ==============================================================================
# Thick oxide under its rated length
# ==============================================================================

set raw [stress_raw short {time {0 1e-9} d {0 0.1} g {0 0.1} b {0 0}}]
stress_case short_length {
    set worst [stress_worst stress_short "xdut d g 0 b short" $raw]
    stress_expect device [dict get $worst device] xdut.xnshort
    stress_near ratio [dict get $worst ratio] $stress::unrated_ratio
    if {[string first "no rating" [dict get $worst note]] < 0} {
        error "no message for the short device"
    }
    set row [lsearch -inline -index 0 [dict get $worst table] xdut.xpat]
    stress_near "PMOS at 0.5 um" [lindex $row 5] [expr {0.1 / 3.3}]
}

# ==============================================================================
# Well junctions
# ==============================================================================

# The n-well on well, the p-well on pwell inside the n-well iso. Each
# forward voltage is p - n: sub - well, pwell - iso and sub - iso.
foreach {name well pwell iso junction forward} {
    nwell_worse -0.4  0.1 -0.1  {xwells_nwell.xw sub-nwell}    0.4
    iso_worse   -0.2  0.5  0.2  {xwells_iso.xiso isosub-nwell} 0.3
    sub_worse   -0.1 -0.5 -0.35 {xwells_iso.xiso sub-nwell}    0.35
} {
    set raw [stress_raw wells_$name [dict create time {0 1e-9} \
        well [list 1.2 $well] pwell [list 0 $pwell] iso [list 1.2 $iso]]]
    stress_case wells_$name {
        set junctions [stress::junctions_of tests/cases/stress_wells.spice]
        lassign [stress::well_forward $junctions [stress::read_raw $raw]] volts found
        stress_expect junction $found $junction
        stress_near forward $volts $forward
    }
}

# ==============================================================================
# Peak while EN is high
# ==============================================================================

# 5.0 V on VOUT comes while EN is low and must not count: 4.2 / 1.2 = 3.5.
set raw [stress_raw peak {time {0 1e-9 2e-9 3e-9} en {0 1.2 1.2 0} vout {5.0 3.0 4.2 4.4}}]
stress_case peak {
    stress_near peak_ratio [stress::peak_ratio [stress::read_raw $raw] 1.2] 3.5
}

set raw [stress_raw peak_no_enable {time {0 1e-9} en {0 0.5} vout {0 3.0}}]
stress_refused peak_no_enable "EN never rises" {
    stress::peak_ratio [stress::read_raw $raw] 1.2
}

# ==============================================================================
# Inputs that must fail
# ==============================================================================

stress_refused empty "holds no netlist" {
    stress::devices_of tests/cases/stress_empty.spice single "xdut d g 0 b single"
}
stress_refused garbled "cannot read" {
    stress::devices_of tests/cases/stress_garbled.spice single "xdut d g 0 b single"
}
stress_refused unknown_model "unknown subcircuit nokit_nmos" {
    stress::devices_of tests/cases/stress_unknown.spice single "xdut d g 0 b single"
}
stress_refused missing_file "cannot read" {
    stress::devices_of tests/cases/stress_none.spice single "xdut d g 0 b single"
}
stress_refused missing_vector "no vector v(d)" {
    stress_worst stress_single "xdut d g 0 b single" tests/cases/stress_missing.waves
}
stress_refused truncated_raw "no readable raw file" {
    stress::read_raw tests/cases/stress_truncated.waves
}

# The command exits non-zero on a garbled netlist and prints no figure.
set code [catch {exec tclsh benches/stress.tcl tests/cases/stress_garbled.spice single \
    tests/cases/stress_wells.spice tests/cases/stress_bias.waves 1.2 2>@1} output]
result stress:command_garbled [expr {$code == 1 && ![regexp -line {^stress_ratio = } $output]}] \
    "exit $code: $output"

# ngspice is not run for this case, so the whole report comes from files.
set raw [stress_raw command [dict create time {0 1e-9} d {0 0} g {0 3.0} s {0 0} b {0 0} \
    en {0 1.2} vout {0 4.0} well {1.2 1.2} pwell {0 0} iso {1.2 1.2}]]
set code [catch {exec tclsh benches/stress.tcl tests/cases/stress_single.spice single \
    tests/cases/stress_wells.spice $raw 1.2 2>@1} output]
result stress:command_report [expr {$code == 0
    && [regexp -line {^stress_ratio = 0\.9091$} $output]
    && [regexp -line {^peak_ratio = 3\.3333$} $output]
    && [regexp -line {^well_forward_v = -1\.2000$} $output]
    && [regexp -line {^# worst device xdut\.xm1, pair g-s} $output]}] "exit $code: $output"
