# ------------------------------------------------------------------------------
# extracted_pump.tcl   pump netlist on five extracted stages
# ------------------------------------------------------------------------------
#
# Usage: tclsh netlist/extracted_pump.tcl STAGE.spice STAGE_WELLS.spice STAGE.mag OUTDIR
#
# Writes into OUTDIR the pump netlist with the extracted stage in place of
# the schematic one and an estimate of the pump-level wires, the well
# include with the stage's own wells, the pulse bench on that include and a
# signoff configuration that runs it, with the crossing corner ss_cold_bcs.

set here [file dirname [file normalize [info script]]]
source [file join $here .. magic pump_stage.tcl]

namespace eval xpump {
    variable pump    netlist/pulse_pump.spice
    variable wells   netlist/pulse_pump_wells.spice
    variable bench   benches/pulse.sp
    variable config  signoff/pulse_pump.toml
    variable limits  signoff/pulse_pump.limits.toml
    variable stage   pump_stage
    variable dut     xdut
    variable ground  0

    # net groups whose wiring capacitance the sensitivity runs leave out
    variable groups {
        a        {A}
        chain    {O OPREV LO}
        gates    {G1 G2}
        inner    {X MX M1 M2 MID}
        commands {CGND CCPL CVDD RST TAP PRE}
    }

    # planned floorplan of the pump row: stages abut left to right, the MN3
    # taps run on Metal4 above the row, the sequencer strip lies below it
    # and its commands come up on Metal2
    variable plan
    array set plan {
        wire_width    0.30
        tap_layer     allm4
        tap_rise      3.0
        command_layer allm2
        command_drop  5.0
    }
}

proc xpump::fail {message} {
    error "extracted_pump: $message"
}

proc xpump::read_text {path} {
    if {[catch {pumpstage::read_text $path $path} text]} {
        fail $text
    }
    return $text
}

proc xpump::write_text {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# Area and perimeter capacitance to substrate of a layer, in aF/um2 and
# aF/um, from the first extraction style of the kit's Magic tech.
proc xpump::layer_cap {layer} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    set area ""
    set perimeter ""
    foreach line [split [read_text $path] \n] {
        if {$area eq "" && [regexp "^\\s*defaultareacap\\s+$layer\\s+\\S+\\s+(\[0-9.\]+)\\s*$" $line -> area]} continue
        if {$perimeter eq "" && [regexp "^\\s*defaultperimeter\\s+$layer\\s+\\S+\\s+(\[0-9.\]+)\\s*$" $line -> perimeter]} continue
    }
    if {$area eq "" || $perimeter eq ""} {
        fail "$path gives no area and perimeter capacitance for $layer"
    }
    return [list $area $perimeter]
}

# Capacitance of a wire to substrate in fF.
proc xpump::wire_fF {layer length} {
    variable plan
    lassign [layer_cap $layer] area perimeter
    return [expr {$length * ($plan(wire_width) * $area + 2.0 * $perimeter) * 1e-3}]
}

# The .subckt block of a cell, and the text without it.
proc xpump::cut_subckt {text cell} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "^\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        fail "no .subckt $cell"
    }
    set end [lsearch -start $start -regexp $lines {^\.ends}]
    if {$end < 0} {
        fail ".subckt $cell has no .ends"
    }
    return [list [join [lrange $lines $start $end] \n] \
        [join [concat [lrange $lines 0 [expr {$start - 1}]] [lrange $lines [expr {$end + 1}] end]] \n]]
}

proc xpump::subckt_ports {block} {
    regexp {^\.subckt\s+\S+\s+([^\n]*)} $block -> ports
    return [string trim $ports]
}

# Stage instances of the pump: name and nets, by the stage's port order.
proc xpump::stage_instances {text} {
    variable stage
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] > 1 && [lindex $words end] eq $stage && [string match -nocase x* [lindex $words 0]]} {
            lappend found [lindex $words 0] [lrange $words 1 end-1]
        }
    }
    if {[llength $found] == 0} {
        fail "the pump netlist has no instance of $stage"
    }
    return $found
}

# ==============================================================================
# Netlists
# ==============================================================================

proc xpump::run {argv} {
    variable pump
    variable wells
    variable bench
    variable config
    variable limits
    variable stage
    variable dut
    variable ground
    variable plan

    if {[llength $argv] != 4} {
        fail "usage: tclsh netlist/extracted_pump.tcl STAGE.spice STAGE_WELLS.spice STAGE.mag OUTDIR"
    }
    lassign $argv stage_path stage_wells_path stage_mag outdir
    file mkdir $outdir

    # pump netlist: the extracted stage replaces the schematic one
    lassign [cut_subckt [read_text $pump] $stage] schematic_block pump_text
    lassign [cut_subckt [read_text $stage_path] $stage] extracted_block
    set ports [subckt_ports $schematic_block]
    if {[subckt_ports $extracted_block] ne $ports} {
        fail "$stage_path has ports '[subckt_ports $extracted_block]', the schematic '$ports'"
    }
    set instances [stage_instances $pump_text]

    # pump-level wires
    lassign [dict get [pumpstage::read_mag $stage_mag] bbox] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set tap_length [expr {2.0 * $width + 2.0 * $plan(tap_rise)}]
    set command_length [expr {$plan(command_drop) + $width / 2.0}]
    set tap_fF [wire_fF $plan(tap_layer) $tap_length]
    set command_fF [wire_fF $plan(command_layer) $command_length]
    set wires {}
    set table {}
    foreach {name nets} $instances {
        foreach port $ports net $nets {
            switch -- $port {
                TAP {
                    if {[string match -nocase A* $net]} {
                        lappend wires "Cwire_[string tolower $name]_tap $net VSS [format %.3f $tap_fF]f"
                        lappend table [list $net $tap_length $tap_fF "MN3 tap of $name"]
                    }
                }
                CGND - CCPL - CVDD - RST {
                    lappend wires "Cwire_[string tolower $name]_[string tolower $port] $net VSS [format %.3f $command_fF]f"
                    lappend table [list $net $command_length $command_fF "$port of $name"]
                }
            }
        }
    }
    set ends [string last "\n.ends" $pump_text]
    set pump_out [string range $pump_text 0 $ends]
    append pump_out "* pump-level wires, estimated from the planned floorplan by netlist/extracted_pump.tcl\n"
    append pump_out [join $wires \n] \n
    append pump_out [string range $pump_text [expr {$ends + 1}] end]
    set header "* pulse_pump on extracted stages\n* written by netlist/extracted_pump.tcl from $pump and $stage_path; do not edit\n"
    write_text [file join $outdir pulse_pump.spice] "$header$pump_out\n$extracted_block\n"

    # wells: the stage's own from its layout, the rest as in the schematic
    set stage_wells [read_text $stage_wells_path]
    if {![regexp -line "^\\.subckt\\s+${stage}_wells\\s+(.*)$" $stage_wells -> well_ports]} {
        fail "$stage_wells_path has no .subckt ${stage}_wells"
    }
    set wells_text [read_text $wells]
    if {![regexp -line {^\* testbench\s+(\S+)\s+(.*)\s+(\S+)$} $wells_text -> - bench_nets top]} {
        fail "$wells names no testbench instance"
    }
    lassign [cut_subckt $pump_text $top] top_block
    set outside [dict create]
    foreach port [regexp -all -inline {\S+} [subckt_ports $top_block]] net [regexp -all -inline {\S+} $bench_nets] {
        dict set outside [string tolower $port] $net
    }
    set kept {}
    foreach line [split $wells_text \n] {
        if {[regexp "^x\\S*_${dut}_xs\[0-9\]+_" $line]} continue
        lappend kept $line
    }
    set lines {}
    foreach {name nets} $instances {
        set path "$dut.[string tolower $name]"
        set terminals {}
        foreach port [regexp -all -inline {\S+} $well_ports] {
            if {$port eq "SUB"} {
                lappend terminals $ground
            } elseif {[set index [lsearch -exact $ports $port]] >= 0} {
                set net [string tolower [lindex $nets $index]]
                lappend terminals [expr {[dict exists $outside $net] ? [dict get $outside $net] : "$dut.$net"}]
            } else {
                lappend terminals "$path.[string tolower $port]"
            }
        }
        lappend lines "xwells_${dut}_[string tolower $name] [join $terminals] ${stage}_wells"
    }
    set out "* pulse_pump wells on extracted stages\n* written by netlist/extracted_pump.tcl from $wells and $stage_wells_path; do not edit\n"
    append out [join $kept \n] \n
    append out "* wells of each extracted stage, from its layout\n" [join $lines \n] \n\n $stage_wells \n
    write_text [file join $outdir pulse_pump_wells.spice] $out

    # the pulse bench on these wells, and a configuration to run it
    set deck [read_text $bench]
    if {[regsub -line "^\\.include $wells\$" $deck ".include [file join $outdir pulse_pump_wells.spice]" deck] != 1} {
        fail "$bench does not include $wells on a line of its own"
    }
    write_text [file join $outdir pulse.sp] $deck
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $outdir .spiceinit]

    if {![regexp {\[\[bench\]\]\nname\s*=\s*"pulse"\n(?:[^\n]+\n)*} [read_text $config] block]} {
        fail "$config has no pulse bench"
    }
    regsub -line {^deck\s*=.*$} $block "deck     = \"[file join $outdir pulse.sp]\"" block
    set toml [join [list \
        "# pulse bench at the corners of the extracted-stage runs, written by netlist/extracted_pump.tcl" \
        "include = \"$limits\"" \
        "" \
        "\[\[corner\]\]" \
        "name    = \"ss_cold_bcs\"" \
        "process = \"ss\"" \
        "vdd     = 0.8" \
        "temp    = -40" \
        "res     = \"wcs\"" \
        "cap     = \"bcs\"" \
        "" \
        "\[\[cell\]\]" \
        "name      = \"pulse_pump\"" \
        "layout    = \"\"" \
        "schematic = \"[file join $outdir pulse_pump.spice]\"" \
        "" \
        [string trim $block]] \n]
    write_text [file join $outdir pulse_pump.toml] "$toml\n"

    # the schematic on the same bench and corners, for reference
    set reference [string map [list \
        "schematic = \"[file join $outdir pulse_pump.spice]\"" "schematic = \"$pump\"" \
        "deck     = \"[file join $outdir pulse.sp]\"" "deck     = \"$bench\""] $toml]
    file mkdir [file join $outdir schematic]
    write_text [file join $outdir schematic pulse_pump.toml] "$reference\n"

    # the same pump with the stage's capacitors on each net group left out
    variable groups
    foreach {group nets} $groups {
        set dir [file join $outdir without_$group]
        file mkdir $dir
        set kept {}
        set dropped 0
        foreach line [split $extracted_block \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[string match -nocase c* [lindex $words 0]] && [llength $words] == 4 &&
                    ([string toupper [lindex $words 1]] in $nets || [string toupper [lindex $words 2]] in $nets)} {
                incr dropped
                continue
            }
            lappend kept $line
        }
        if {$dropped == 0} {
            fail "no capacitor of the extracted stage lies on [join $nets {, }]"
        }
        write_text [file join $dir pulse_pump.spice] \
            "$header* stage capacitors on [join $nets {, }] left out ($dropped)\n$pump_out\n[join $kept \n]\n"
        write_text [file join $dir pulse_pump.toml] \
            "[string map [list [file join $outdir pulse_pump.spice] [file join $dir pulse_pump.spice]] $toml]\n"
    }

    set report {}
    foreach row $table {
        lassign $row net length fF what
        lappend report [format "%-8s %7.1f um %6.2f fF  %s" $net $length $fF $what]
    }
    write_text [file join $outdir wires.txt] "[join $report \n]\n"
    puts "extracted_pump: wrote $outdir (stage width [format %.2f $width] um, tap wire [format %.2f $tap_fF] fF, command wire [format %.2f $command_fF] fF)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {xpump::run $argv} message]} {
        puts stderr $message
        exit 1
    }
}
