# ------------------------------------------------------------------------------
# node_caps.tcl   wiring capacitance of chosen nets of an extracted cell
# ------------------------------------------------------------------------------
#
# Usage: tclsh analysis/node_caps.tcl NETLIST NET...
#
# Sums the capacitors of the extracted netlist on each net and prints, per
# net, the total, the part to VSS and the largest coupling to another net.
# Net names are compared without case, as ngspice reads them.

namespace eval nodecaps {
    variable ground VSS
}

proc nodecaps::fail {message} {
    error "node_caps: $message"
}

# A SPICE value with an optional scale letter, in fF.
proc nodecaps::femto {text where} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        fail "$where: cannot read the value '$text'"
    }
    set factor [dict create "" 1e15 f 1.0 p 1e3 n 1e6 a 1e-3 u 1e9]
    set suffix [string tolower $suffix]
    if {[string index $suffix end] eq "f" && [string length $suffix] > 1} {
        set suffix [string range $suffix 0 end-1]
    }
    if {![dict exists $factor $suffix]} {
        fail "$where: unknown scale '$suffix' in '$text'"
    }
    return [expr {$number * [dict get $factor $suffix]}]
}

# Capacitors of a netlist as a dict of net pair -> fF, both orders.
proc nodecaps::read_caps {path} {
    if {![file isfile $path]} {
        fail "cannot read $path"
    }
    set fd [open $path r]
    set text [read $fd]
    close $fd
    set pairs [dict create]
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^c} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            fail "$path line $number: a capacitor needs two nets and a value: '$line'"
        }
        lassign $words name a b value
        set a [string toupper $a]
        set b [string toupper $b]
        set fF [femto $value "$path line $number"]
        if {$a eq $b} continue
        dict set pairs $a $b [expr {[dict exists $pairs $a $b] ? [dict get $pairs $a $b] + $fF : $fF}]
        dict set pairs $b $a [expr {[dict exists $pairs $b $a] ? [dict get $pairs $b $a] + $fF : $fF}]
        incr count
    }
    if {$count == 0} {
        fail "$path holds no capacitor"
    }
    return $pairs
}

# {total to_ground partner partner_fF} of a net.
proc nodecaps::summary {pairs net} {
    variable ground
    set net [string toupper $net]
    if {![dict exists $pairs $net]} {
        fail "no capacitor on net $net"
    }
    set total 0.0
    set to_ground 0.0
    set partner ""
    set most -1.0
    foreach other [lsort [dict keys [dict get $pairs $net]]] {
        set fF [dict get $pairs $net $other]
        set total [expr {$total + $fF}]
        if {$other eq $ground} {
            set to_ground $fF
        } elseif {$fF > $most} {
            set most $fF
            set partner $other
        }
    }
    return [list $total $to_ground $partner [expr {max($most, 0.0)}]]
}

proc nodecaps::run {argv} {
    if {[llength $argv] < 2} {
        fail "usage: tclsh analysis/node_caps.tcl NETLIST NET..."
    }
    set pairs [read_caps [lindex $argv 0]]
    puts [format "%-8s %9s %9s  %s" net total_fF vss_fF "largest coupling"]
    foreach net [lrange $argv 1 end] {
        lassign [summary $pairs $net] total to_ground partner most
        puts [format "%-8s %9.2f %9.2f  %s %.2f fF" $net $total $to_ground $partner $most]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {nodecaps::run $argv} message]} {
        puts stderr $message
        exit 1
    }
}
