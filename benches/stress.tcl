#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# stress.tcl   terminal-pair stress of the pulse pump
# ------------------------------------------------------------------------------

namespace eval stress {
    # kit devices: kind, pins, rating (V), least rated drawn length (m)
    variable kit_devices {
        sg13_hv_nmos {mos {d g s b} 3.3  0.6e-6}
        sg13_hv_pmos {mos {d g s b} 3.3  0.5e-6}
        sg13_lv_nmos {mos {d g s b} 1.65 0}
        sg13_lv_pmos {mos {d g s b} 1.65 0}
        cap_cmim     {mim {top bot} 15.0 0}
        ddnwpsub     {junction {nwell sub} 0 0}
        isolbox      {junction {isosub nwell sub} 0 0}
    }

    # p side, n side of each junction of a well diode
    variable junctions {
        ddnwpsub {{sub nwell}}
        isolbox  {{isosub nwell} {sub nwell}}
    }

    variable mos_pairs {{g s} {g d} {g b} {d s} {d b} {s b}}

    # A thick-oxide device under its rated length has no rating, so its
    # ratio is set to this value and the row fails.
    variable unrated_ratio 100.0

    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    variable plain_cards {.param .option .options .global .temp .model .lib}
}

proc stress::fail {message} {
    error "stress: $message" {} STRESS
}

# ==============================================================================
# Netlist reading
# ==============================================================================

proc stress::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set fd [open $path r]
    fconfigure $fd -translation binary
    set text [read $fd]
    close $fd
    if {[string first \0 $text] >= 0 || ![string is ascii $text]} {
        fail "$path is not a SPICE netlist"
    }
    return [string map {\r ""} $text]
}

# Logical lines as {text line_number}: comments dropped, continuations joined.
proc stress::logical_lines {path} {
    set lines {}
    set number 0
    set control 0
    foreach raw [split [read_text $path] \n] {
        incr number
        set line [string trim $raw]
        regsub {\s[;$].*$} $line "" line
        if {$line eq "" || [string index $line 0] in {* ;}} {
            continue
        }
        set lower [string tolower $line]
        if {$control} {
            set control [expr {![string match .endc* $lower]}]
            continue
        }
        if {[string match .control* $lower]} {
            set control 1
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path line $number: continuation with no line to continue"
            }
            lset lines end 0 "[lindex $lines end 0] [string range $lower 1 end]"
            continue
        }
        if {$lower eq ".end"} {
            break
        }
        lappend lines [list $lower $number]
    }
    if {$control} {
        fail "$path: .control without .endc"
    }
    return $lines
}

proc stress::value {text where} {
    variable suffixes
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> number unit]} {
        foreach {suffix scale} $suffixes {
            if {[string match $suffix* $unit]} {
                return [expr {$number * $scale}]
            }
        }
        if {$unit eq "" || [string match {[a-z]} [string index $unit 0]]} {
            return [expr {double($number)}]
        }
    }
    fail "$where: cannot read the value '$text'"
}

# Reads a netlist into a dict: cells (name -> ports, items) and top (items
# outside every .subckt). An item is {name nets cell params where}.
proc stress::read_netlist {path} {
    variable plain_cards
    set cells [dict create]
    set top {}
    set current ""
    set lines [logical_lines $path]
    if {[llength $lines] == 0} {
        fail "$path holds no netlist"
    }
    foreach entry $lines {
        lassign $entry line number
        set where "$path line $number"
        if {[catch {set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]}]} {
            fail "$where: cannot split '$line'"
        }
        set first [lindex $words 0]

        if {$first eq ".subckt"} {
            if {$current ne ""} {
                fail "$where: .subckt inside .subckt $current"
            }
            set current [lindex $words 1]
            if {$current eq "" || [string first = $current] >= 0} {
                fail "$where: .subckt without a name"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {$word eq "params:" || [string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            set items {}
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} {
                fail "$where: .ends without .subckt"
            }
            dict set cells $current [dict create ports $ports items $items]
            set current ""
            continue
        }
        if {[string index $first 0] eq "."} {
            if {$first ni $plain_cards} {
                fail "$where: cannot read the card '$first'"
            }
            continue
        }

        # parasitic R, C and L of an extracted netlist carry no rating
        if {[string index $first 0] in {r c l}} {
            continue
        }
        if {[string index $first 0] ne "x"} {
            fail "$where: cannot read '[string range $line 0 60]'"
        }
        set nets {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z_][a-z0-9_]*)=([^=]+)$} $word -> key val]} {
                dict set params $key $val
            } elseif {[string first = $word] >= 0 || [dict size $params] > 0} {
                fail "$where: cannot read '$word' in '[string range $line 0 60]'"
            } else {
                lappend nets $word
            }
        }
        if {[llength $nets] < 2} {
            fail "$where: instance $first names no nets or no subcircuit"
        }
        set item [list $first [lrange $nets 0 end-1] [lindex $nets end] $params $where]
        if {$current eq ""} {
            lappend top $item
        } else {
            lappend items $item
        }
    }
    if {$current ne ""} {
        fail "$path: .subckt $current has no .ends"
    }
    return [dict create cells $cells top $top]
}

# ==============================================================================
# Flattening
# ==============================================================================

# Net of the cell at path, as ngspice names it once flattened.
proc stress::flat_net {net path ports} {
    if {$net in {0 gnd}} {
        return 0
    }
    if {[dict exists $ports $net]} {
        return [dict get $ports $net]
    }
    if {$path eq ""} {
        return $net
    }
    return $path.$net
}

# Kit devices below the items at path, each as a dict of name, model,
# kind, pins (pin -> flat net) and length.
proc stress::flatten {netlist items {path ""} {ports {}} {stack {}}} {
    variable kit_devices
    set devices {}
    foreach item $items {
        lassign $item name nets cell params where
        set instance [expr {$path eq "" ? $name : "$path.$name"}]
        set flat [lmap net $nets {flat_net $net $path $ports}]

        if {[dict exists $kit_devices $cell]} {
            lassign [dict get $kit_devices $cell] kind pins
            if {[llength $nets] != [llength $pins]} {
                fail "$where: $instance gives [llength $nets] nets to $cell, which has [llength $pins] pins"
            }
            set length 0
            if {$kind eq "mos"} {
                if {![dict exists $params l]} {
                    fail "$where: $instance has no drawn length"
                }
                set length [value [dict get $params l] $where]
            }
            lappend devices [dict create name $instance model $cell kind $kind \
                pins [concat {*}[lmap pin $pins net $flat {list $pin $net}]] length $length]
            continue
        }

        if {![dict exists $netlist cells $cell]} {
            fail "$where: unknown subcircuit $cell (instance $instance)"
        }
        if {$cell in $stack} {
            fail "$where: $cell instantiates itself"
        }
        set child_ports [dict get $netlist cells $cell ports]
        if {[llength $nets] != [llength $child_ports]} {
            fail "$where: $instance gives [llength $nets] nets to $cell, which has [llength $child_ports] ports"
        }
        set map [dict create]
        foreach port $child_ports net $flat {
            dict set map $port $net
        }
        lappend devices {*}[flatten $netlist [dict get $netlist cells $cell items] \
            $instance $map [concat $stack $cell]]
    }
    return $devices
}

# Devices of cell top, placed by the testbench's instance line.
proc stress::devices_of {path top instance} {
    set netlist [read_netlist $path]
    if {![dict exists $netlist cells $top]} {
        fail "no .subckt $top in $path"
    }
    set words [regexp -all -inline {\S+} [string tolower $instance]]
    set item [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end] {} "instance '$instance'"]
    if {[lindex $item 2] ne $top} {
        fail "the instance '$instance' does not place $top"
    }
    set devices [flatten $netlist [list $item]]
    if {[llength $devices] == 0} {
        fail "no kit device below $top in $path"
    }
    return $devices
}

# Junctions of the well include, each as {name p_net n_net}.
proc stress::junctions_of {path} {
    variable junctions
    set netlist [read_netlist $path]
    set found {}
    foreach device [flatten $netlist [dict get $netlist top]] {
        set model [dict get $device model]
        if {![dict exists $junctions $model]} {
            fail "$path: [dict get $device name] is a $model, not a well diode"
        }
        foreach pair [dict get $junctions $model] {
            lassign $pair p n
            lappend found [list "[dict get $device name] $p-$n" \
                [dict get $device pins $p] [dict get $device pins $n]]
        }
    }
    if {[llength $found] == 0} {
        fail "no well diode in $path"
    }
    return $found
}

# ==============================================================================
# Waveforms
# ==============================================================================

# Reads an ngspice raw file (ascii or binary, real) into a dict of vector
# name -> list of values; node voltages are named by the bare net.
proc stress::read_raw {path} {
    if {![file isfile $path]} {
        fail "no waveform file $path"
    }
    set fd [open $path r]
    fconfigure $fd -translation binary
    set data [read $fd]
    close $fd

    set names {}
    set count 0
    set points 0
    set offset 0
    set format ""
    while {$offset < [string length $data]} {
        set end [string first \n $data $offset]
        if {$end < 0} {
            fail "$path: header ends early"
        }
        set line [string range $data $offset [expr {$end - 1}]]
        set offset [expr {$end + 1}]
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
        } elseif {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
        } elseif {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string match *complex* $flags]} {
            fail "$path: complex data"
        } elseif {$line eq "Variables:"} {
            for {set index 0} {$index < $count} {incr index} {
                set end [string first \n $data $offset]
                set line [string range $data $offset [expr {$end - 1}]]
                set offset [expr {$end + 1}]
                set name [string tolower [lindex $line 1]]
                regexp {^v\((.*)\)$} $name -> name
                lappend names $name
            }
        } elseif {$line in {Values: Binary:}} {
            set format $line
            break
        }
    }
    if {$format eq "" || $count == 0 || [llength $names] != $count} {
        fail "$path is no readable raw file"
    }

    if {$format eq "Binary:"} {
        set size [expr {8 * $count * $points}]
        if {[string length $data] - $offset < $size} {
            fail "$path: binary data ends early"
        }
        binary scan $data @${offset}q[expr {$count * $points}] values
    } else {
        set values {}
        set words [regexp -all -inline {\S+} [string range $data $offset end]]
        set step [expr {$count + 1}]
        if {[llength $words] != $step * $points} {
            fail "$path: [llength $words] values for $points points of $count vectors"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                fail "$path: cannot read the value '$word'"
            }
        }
        for {set point 0} {$point < $points} {incr point} {
            lappend values {*}[lrange $words [expr {$point * $step + 1}] [expr {$point * $step + $count}]]
        }
    }
    if {$points == 0} {
        fail "$path holds no points"
    }

    set columns [dict create]
    set index 0
    foreach name $names {
        set column {}
        for {set point $index} {$point < [llength $values]} {incr point $count} {
            lappend column [lindex $values $point]
        }
        dict set columns $name $column
        incr index
    }
    return $columns
}

proc stress::wave {waves net} {
    if {$net eq "0"} {
        return {}
    }
    if {![dict exists $waves $net]} {
        fail "no vector v($net) in the waveforms"
    }
    return [dict get $waves $net]
}

# Largest V(a) - V(b) over time, signed, and its time index; ground is 0.
proc stress::largest_difference {waves a b} {
    set wave_a [wave $waves $a]
    set wave_b [wave $waves $b]
    set length [llength [wave $waves time]]
    if {$wave_a eq ""} {
        set wave_a [lrepeat $length 0.0]
    }
    if {$wave_b eq ""} {
        set wave_b [lrepeat $length 0.0]
    }
    set best -Inf
    set at 0
    set index 0
    foreach va $wave_a vb $wave_b {
        set difference [expr {$va - $vb}]
        if {$difference > $best} {
            set best $difference
            set at $index
        }
        incr index
    }
    return [list $best $at]
}

# ==============================================================================
# Stress and figures
# ==============================================================================

# Largest |V| of each terminal pair over its rating; returns a dict with
# ratio, device, pair, volts, rating, time and the list of every device.
proc stress::stress {devices waves} {
    variable kit_devices
    variable mos_pairs
    variable unrated_ratio
    set time [wave $waves time]
    set worst [dict create ratio -1 device "" pair "" volts 0 rating 0 time 0 note ""]
    set table {}
    set cache [dict create]
    foreach device $devices {
        dict with device {}
        lassign [dict get $kit_devices $model] - - rating least
        if {$kind eq "junction"} {
            continue
        }
        set pairs [expr {$kind eq "mos" ? $mos_pairs : {{top bot}}}]
        set note ""
        if {$kind eq "mos" && $length < $least * (1 - 1e-9)} {
            set note "drawn L [format %.3g [expr {$length * 1e6}]] um is under the rated\
                [format %.3g [expr {$least * 1e6}]] um, so $model has no rating"
        }
        set device_worst [list -1 "" 0 0]
        foreach pair $pairs {
            lassign $pair first second
            set net_a [dict get $pins $first]
            set net_b [dict get $pins $second]
            if {![dict exists $cache $net_a,$net_b]} {
                lassign [largest_difference $waves $net_a $net_b] up up_at
                lassign [largest_difference $waves $net_b $net_a] down down_at
                set entry [expr {$up >= $down ? [list $up $up_at] : [list $down $down_at]}]
                dict set cache $net_a,$net_b $entry
                dict set cache $net_b,$net_a $entry
            }
            lassign [dict get $cache $net_a,$net_b] volts at
            set ratio [expr {$note ne "" ? $unrated_ratio : $volts / $rating}]
            if {$ratio > [lindex $device_worst 0]} {
                set device_worst [list $ratio $first-$second $volts $at]
            }
        }
        lassign $device_worst ratio pair volts at
        lappend table [list $name $model $pair $volts $rating $ratio]
        if {$ratio > [dict get $worst ratio]} {
            set worst [dict create ratio $ratio device $name pair $pair volts $volts \
                rating $rating time [lindex $time $at] note $note]
        }
    }
    if {[dict get $worst device] eq ""} {
        fail "no rated device to hold"
    }
    dict set worst table $table
    return $worst
}

# Most forward-biased junction: largest V(p) - V(n) over time.
proc stress::well_forward {junctions waves} {
    set time [wave $waves time]
    set worst [list -Inf "" 0]
    foreach junction $junctions {
        lassign $junction name p n
        lassign [largest_difference $waves $p $n] volts at
        if {$volts > [lindex $worst 0]} {
            set worst [list $volts $name [lindex $time $at]]
        }
    }
    return $worst
}

# Largest VOUT over VDD while EN is above VDD/2.
proc stress::peak_ratio {waves vdd {enable en} {output vout}} {
    set peak -Inf
    foreach ven [wave $waves $enable] vout [wave $waves $output] {
        if {$ven > 0.5 * $vdd && $vout > $peak} {
            set peak $vout
        }
    }
    if {$peak == -Inf} {
        fail "EN never rises above VDD/2"
    }
    return [expr {$peak / $vdd}]
}

# All figures from a netlist, a well include and a raw file.
proc stress::evaluate {netlist top instance wells raw vdd} {
    set devices [devices_of $netlist $top $instance]
    set junctions [junctions_of $wells]
    set waves [read_raw $raw]
    set result [stress $devices $waves]
    lassign [well_forward $junctions $waves] forward junction forward_time
    dict set result well_forward_v $forward
    dict set result junction $junction
    dict set result junction_time $forward_time
    dict set result peak_ratio [peak_ratio $waves $vdd]
    return $result
}

# Figures as "name = value"; the rest carries no equals sign.
proc stress::report {result} {
    dict with result {}
    puts "stress_ratio = [format %.4f $ratio]"
    puts "peak_ratio = [format %.4f $peak_ratio]"
    puts "well_forward_v = [format %.4f $well_forward_v]"
    puts "# worst device $device, pair $pair, [format %.3f $volts] V against $rating V\
        at [format %.1f [expr {$time * 1e9}]] ns"
    if {$note ne ""} {
        puts "# $device fails: $note"
    }
    puts "# worst junction $junction, [format %.3f $well_forward_v] V forward\
        at [format %.1f [expr {$junction_time * 1e9}]] ns"
}

# ==============================================================================
# Testbench
# ==============================================================================

proc stress::nets_of {devices junctions} {
    set nets {}
    foreach device $devices {
        lappend nets {*}[dict values [dict get $device pins]]
    }
    foreach junction $junctions {
        lappend nets {*}[lrange $junction 1 2]
    }
    lappend nets en vout vdd
    return [lsearch -all -inline -not -exact [lsort -unique $nets] 0]
}

# The run starts from zero with the supply ramped over 1 us (uic) and EN low,
# as in the pulse bench, and Enable rises at 3 us and falls at 3.3 us, once
# q_1 has risen. No operating point is taken, since a failed one stops
# ngspice with an error (design review, section 7). The release of the five
# stages takes about 0.75 us at ss_cold and VDD 0.8 V and less at 1.2 V, so
# the run ends at 4.3 us. Gear integration with reltol 1e-4 carries ngspice
# through the floating mid nodes of the switch pairs on the fall, where the
# default trapezoidal steps shrink to nothing. Figures are taken from 2.5 us
# on, at rest.
proc stress::deck_text {header netlist wells nets} {
    set rule "* [string repeat - 78]"
    lappend lines "* stress: terminal-pair voltages of the pulse pump over one Enable pulse"
    lappend lines $rule "* stress.sp   written by benches/stress.tcl" $rule ""
    lappend lines ".include $header" ".include $netlist" ".include $wells" ""
    lappend lines ".option gmin=1e-18 method=gear reltol=1e-4"
    lappend lines ".param t_en=3u t_pulse=300n"
    lappend lines "vdd   vdd 0 pwl(0 0 1u {vdd})"
    lappend lines "ven   en  0 pulse(0 {vdd} {t_en} 1n 1n {t_pulse} 10u)"
    lappend lines "xdut  en vout vdd 0 pulse_pump"
    lappend lines "cload vout 0 100f" ""
    for {set index 0} {$index < [llength $nets]} {incr index 8} {
        lappend lines ".save [join [lmap net [lrange $nets $index [expr {$index + 7}]] {string cat v( $net )}] { }]"
    }

    # reference devices of the timing bench, for its events at this VDD
    lappend lines "" "vref   ref  0 {vdd}" "vrefg  refg 0 {vdd / 2}"
    lappend lines "xrefn  ref  refg 0   0   sg13_hv_nmos w=10u  l=0.6u ng=2"
    lappend lines "xrefp1 0    refg ref ref sg13_hv_pmos w=60u  l=0.5u ng=6"
    lappend lines "xrefp2 0    refg ref ref sg13_hv_pmos w=100u l=0.5u ng=10"
    lappend lines ".save @n.xrefn.nsg13_hv_nmos\[vth\] @n.xrefp1.nsg13_hv_pmos\[vth\] @n.xrefp2.nsg13_hv_pmos\[vth\]"

    lappend lines "" ".control" "set num_threads=1" "set filetype=binary"
    lappend lines "* times from the delay of EN, so that .param t_en alone sets them"
    lappend lines "let t_en = @ven\[pulse\]\[2\]" "let t_stop = t_en + 1.3u" "let t_keep = t_en - 0.5u"
    lappend lines "tran 0.1n \$&t_stop \$&t_keep 1n uic" "write stress.raw"
    set last "\[length(v(vdd)) - 1\]"
    lappend lines "let vth_sgnd = @n.xrefn.nsg13_hv_nmos\[vth\]$last"
    lappend lines "let vth_svdd = @n.xrefp1.nsg13_hv_pmos\[vth\]$last"
    lappend lines "let vth_scpl = @n.xrefp2.nsg13_hv_pmos\[vth\]$last"
    lappend lines "print vth_sgnd vth_svdd vth_scpl"
    lappend lines "let sg5 = v(xdut.a5) - v(xdut.xs5.g2)" "let level = vth_scpl"
    lappend lines "meas tran check_scpl5_close_s when sg5=\$&level rise=1 td=\$&t_en"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Timing figures of the same run, from switch_events.tcl in a process of
# its own, less the peak that this bench prints itself.
proc stress::timing {raw log} {
    set script [file join [file dirname [file normalize [info script]]] switch_events.tcl]
    if {[catch {exec tclsh $script timing $raw $log 2>@1} output]} {
        fail "timing figures of the stress run: $output"
    }
    return [join [lsearch -all -inline -not -regexp [split $output \n] {^peak_ratio = }] \n]
}

proc stress::main {argv} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    set wells [file join $root netlist pulse_pump_wells.spice]
    set instance "xdut en vout vdd 0 pulse_pump"

    # a netlist and a raw file given: figures without a run
    if {[llength $argv] == 3} {
        lassign $argv netlist raw vdd
        report [evaluate $netlist pulse_pump $instance $wells $raw $vdd]
        return
    }
    # a cell of another netlist: its ports on nets of their own names
    if {[llength $argv] == 5} {
        lassign $argv netlist top wells raw vdd
        set cells [dict get [read_netlist $netlist] cells]
        if {![dict exists $cells $top]} {
            fail "no .subckt $top in $netlist"
        }
        set nets [lmap port [dict get $cells $top ports] {expr {$port eq "vss" ? 0 : $port}}]
        report [evaluate $netlist $top "xdut $nets $top" $wells $raw $vdd]
        return
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set; run through signoff or give NETLIST RAW VDD"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd [value [string tolower $env(SIGNOFF_VDD)] SIGNOFF_VDD]

    set devices [devices_of $env(SIGNOFF_NETLIST) pulse_pump $instance]
    set junctions [junctions_of $wells]
    set nets [nets_of $devices $junctions]

    set deck [file join $dir stress.sp]
    set fd [open $deck w]
    puts -nonewline $fd [deck_text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $wells $nets]
    close $fd
    file copy -force [file join $root benches .spiceinit] $dir
    file delete -force [file join $dir stress.raw]

    set env(OMP_NUM_THREADS) 1
    set env(PDK) ihp-sg13g2
    set code [catch {exec sh -c "cd '$dir' && ngspice -b stress.sp >stress.log 2>&1"} message]
    set log [read_text [file join $dir stress.log]]
    if {$code || [regexp -line {^\s*Error} $log] || [regexp {simulation\(s\) aborted|doAnalyses: } $log]} {
        set reason ""
        regexp {doAnalyses: ([^\n]*)} $log -> reason

        # What was saved before an abort helps to find its cause, so it goes
        # to stderr as text, never as figures.
        if {![catch {evaluate $env(SIGNOFF_NETLIST) pulse_pump $instance $wells \
                [file join $dir stress.raw] $vdd} partial]} {
            dict with partial {}
            puts stderr "stress: up to the abort, worst device $device pair $pair\
                [format %.3f $volts] V, worst junction $junction [format %.3f $well_forward_v] V"
        }
        fail "ngspice failed on $deck ($reason), see [file join $dir stress.log]"
    }

    set result [evaluate $env(SIGNOFF_NETLIST) pulse_pump $instance $wells \
        [file join $dir stress.raw] $vdd]
    set fd [open [file join $dir stress_devices.txt] w]
    foreach row [lsort -real -decreasing -index 5 [dict get $result table]] {
        puts $fd [format "%-36s %-14s %-4s %8.4f %5.2f %7.4f" {*}$row]
    }
    close $fd
    report $result

    # A pump that does not switch in order, as under a fault, still gets its
    # stress figures. Its timing figures are then missing, and their rows fail
    # as not measured.
    if {[catch {timing [file join $dir stress.raw] [file join $dir stress.log]} figures]} {
        puts stderr $figures
    } else {
        puts $figures
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message options]} {
        if {[dict get $options -errorcode] ne "STRESS"} {
            set message "stress: internal error: $message"
        }
        puts stderr $message
        exit 1
    }
}
