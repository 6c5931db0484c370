# ------------------------------------------------------------------------------
# schematics.tcl   procedures shared by the xschem scripts
# ------------------------------------------------------------------------------

namespace eval schematics {
    variable top [file dirname [file dirname [file normalize [info script]]]]
    variable version "xschem version=3.4.7 file_version=1.2"

    # placement, in xschem units (the snap grid is 10); the character widths
    # are those of pin names (size 0.2) and net labels (size 0.33)
    variable pitch      20
    variable stub       20
    variable half_width 60
    variable pin_char   7
    variable label_char 11
}

# ==============================================================================
# Files
# ==============================================================================

proc schematics::read_text {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

proc schematics::write_text {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# Path as written in headers: relative to the project root where it lies inside.
proc schematics::shown_path {path} {
    variable top
    set path [file normalize $path]
    if {[string first $top/ $path] == 0} {
        return [string range $path [string length $top/] end]
    }
    return $path
}

# Empty when equal, else the first difference.
proc schematics::compare_files {fresh committed} {
    if {![file exists $committed]} {
        return "$committed is missing"
    }
    set new [read_text $fresh]
    set old [read_text $committed]
    if {$new eq $old} {
        return ""
    }
    set new [split $new \n]
    set old [split $old \n]
    set count [expr {min([llength $new], [llength $old])}]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $new $index] ne [lindex $old $index]} {
            return "$committed differs from a fresh generation at line [expr {$index + 1}]:\
                '[lindex $old $index]' against '[lindex $new $index]'"
        }
    }
    return "$committed differs from a fresh generation in its length"
}

# ==============================================================================
# SPICE netlists
# ==============================================================================

# Returns a dict with the keys subckts (NAME -> {ports PORTS instances
# {{NAME NETS CELL PARAMS} ...}}), top (instances outside any subcircuit),
# duplicates (names defined more than once), elements (element lines that are
# no subcircuit instance), controls (dot lines other than .subckt, .ends and
# .end) and missing (instances that xschem left out for want of a symbol).
proc schematics::parse_netlist {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set subckts {}
    set top {}
    set duplicates {}
    set elements {}
    set controls {}
    set missing {}
    set current ""
    foreach line $lines {
        if {[regexp {^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING} $line -> name cell]} {
            lappend missing "$name ($cell)"
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            if {[dict exists $subckts $current]} {
                lappend duplicates $current
            }
            set ports [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} continue
                set word
            }]
            dict set subckts $current [dict create ports $ports instances {}]
        } elseif {$first in {.ends .end}} {
            set current ""
        } elseif {[string index $first 0] eq "."} {
            lappend controls $line
        } elseif {[string index $first 0] ne "x"} {
            lappend elements $line
        } else {
            set params {}
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    lappend params $word
                } else {
                    lappend nodes $word
                }
            }
            set instance [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params]
            if {$current eq ""} {
                lappend top $instance
            } else {
                set instances [dict get $subckts $current instances]
                lappend instances $instance
                dict set subckts $current instances $instances
            }
        }
    }
    return [dict create subckts $subckts top $top duplicates $duplicates \
        elements $elements controls $controls missing $missing]
}

# Splits a SPICE file into its subcircuits, as a list of name and text from
# the .subckt line to the .ends line.
proc schematics::spice_blocks {text} {
    set blocks {}
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set block ""
        }
        if {$name ne ""} {
            append block $line \n
        }
        if {$first eq ".ends" && $name ne ""} {
            lappend blocks $name $block
            set name ""
        }
    }
    return $blocks
}

# Subcircuit names that the kit's ngspice models define.
proc schematics::kit_cells {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set files [glob -nocomplain -directory $models *.lib]
    if {[llength $files] == 0} {
        error "no ngspice model library in $models"
    }
    set cells {}
    foreach path $files {
        foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [read_text $path]] {
            lappend cells $name
        }
    }
    return [lsort -unique $cells]
}

# Every reason why a netlist is not self-contained or carries m= on an own
# subcircuit; empty when there is none.
proc schematics::netlist_problems {text kit_cells} {
    set netlist [parse_netlist $text]
    set problems {}
    foreach missing [dict get $netlist missing] {
        lappend problems "xschem found no symbol for $missing"
    }
    foreach name [lsort -unique [dict get $netlist duplicates]] {
        lappend problems "subcircuit $name is defined more than once"
    }
    foreach line [dict get $netlist elements] {
        lappend problems "'[string trim $line]' is no subcircuit instance"
    }
    foreach line [dict get $netlist controls] {
        lappend problems "'[string trim $line]' is not allowed in a self-contained netlist"
    }
    set defined [dict keys [dict get $netlist subckts]]
    set instances {}
    dict for {name subckt} [dict get $netlist subckts] {
        foreach instance [dict get $subckt instances] {
            lappend instances $name $instance
        }
    }
    foreach instance [dict get $netlist top] {
        lappend instances (top) $instance
    }
    foreach {parent instance} $instances {
        lassign $instance name nets cell params
        if {$cell in $defined} {
            if {[llength $params] > 0} {
                lappend problems "$name in $parent carries '$params' on own subcircuit $cell"
            }
        } elseif {$cell ni $kit_cells} {
            lappend problems "$name in $parent uses $cell, which neither the netlist nor the kit defines"
        }
    }
    return $problems
}

# ==============================================================================
# Symbols
# ==============================================================================

# Pins of a symbol in netlist order, as a list of name and direction.
proc schematics::symbol_pins {path} {
    set pins {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> x1 y1 x2 y2 props]} {
            if {![regexp {(?:^|\s)name=(\S+)} $props -> name]} {
                error "$path: pin without a name: $line"
            }
            set direction inout
            regexp {(?:^|\s)dir=(\S+)} $props -> direction
            lappend pins $name $direction
        }
    }
    return $pins
}

# Pin centres of a symbol, as a dict of name -> {x y}.
proc schematics::pin_places {path} {
    set places {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\S+)} $line -> x1 y1 x2 y2 name]} {
            dict set places $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    return $places
}

proc schematics::find_symbol {cell directories} {
    foreach directory $directories {
        set path [file join $directory $cell.sym]
        if {[file exists $path]} {
            return $path
        }
    }
    return ""
}

proc schematics::number {value} {
    if {$value == round($value)} {
        return [expr {int(round($value))}]
    }
    return $value
}

# Writes a plain box symbol. Inputs go on the left, outputs on the right, and
# bidirectional pins fill the left side up to half of all pins, then the
# right. The pins are written in the given order, which is the order of
# @pinlist in the netlist.
proc schematics::write_symbol {path pins note {definition ""}} {
    variable version
    variable pitch
    variable stub
    variable half_width
    variable pin_char

    set count [expr {[llength $pins] / 2}]
    set left {}
    set right {}
    foreach {name direction} $pins {
        if {$direction eq "in"} {lappend left $name}
        if {$direction eq "out"} {lappend right $name}
    }
    set half [expr {($count + 1) / 2}]
    foreach {name direction} $pins {
        if {$direction eq "inout"} {
            if {[llength $left] < $half} {
                lappend left $name
            } else {
                lappend right $name
            }
        }
    }
    set longest 0
    foreach name $left {
        set longest [expr {max($longest, [string length $name])}]
    }
    foreach name $right {
        set longest [expr {max($longest, [string length $name])}]
    }
    set width [expr {max($half_width, 10 * int(ceil(($pin_char * $longest + 15) / 10.0)))}]

    set rows [expr {max([llength $left], [llength $right])}]
    set box [expr {$pitch * ($rows - 1) / 2 + $pitch}]
    set box [expr {10 * int(ceil($box / 10.0))}]

    set places {}
    foreach side [list $left $right] sign {-1 1} {
        set first [expr {-$pitch * ([llength $side] - 1) / 2.0}]
        set first [expr {10 * round($first / 10.0)}]
        set index 0
        foreach name $side {
            dict set places $name [list [expr {$sign * ($width + $stub)}] [expr {$first + $index * $pitch}] $sign]
            incr index
        }
    }

    set text "v {$version\n* [file tail $path]\n* $note\n}\nG {}\n"
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=X1\"\n"
    if {$definition ne ""} {
        append text "spice_sym_def=\"[string trimright $definition \n]\"\n"
    }
    append text "}\nV {}\nS {}\nE {}\n"
    append text "L 4 -$width -$box $width -$box {}\n"
    append text "L 4 -$width $box $width $box {}\n"
    append text "L 4 -$width -$box -$width $box {}\n"
    append text "L 4 $width -$box $width $box {}\n"
    foreach {name direction} $pins {
        lassign [dict get $places $name] x y sign
        set edge [expr {$sign * $width}]
        append text "L 4 $x $y $edge $y {}\n"
    }
    foreach {name direction} $pins {
        lassign [dict get $places $name] x y sign
        set x1 [number [expr {$x - 2.5}]]
        set x2 [number [expr {$x + 2.5}]]
        append text "B 5 $x1 [number [expr {$y - 2.5}]] $x2 [number [expr {$y + 2.5}]] {name=$name dir=$direction}\n"
    }
    foreach {name direction} $pins {
        lassign [dict get $places $name] x y sign
        set flip [expr {$sign > 0}]
        append text "T {$name} [expr {$sign * ($width - 5)}] [expr {$y - 6}] 0 $flip 0.2 0.2 {}\n"
    }
    append text "T {@symname} 0 [expr {$box + 5}] 0 0 0.2 0.2 {hcenter=true}\n"
    append text "T {@name} 0 [expr {-$box - 17}] 0 0 0.2 0.2 {hcenter=true}\n"
    write_text $path $text
}

# ==============================================================================
# Design descriptions
# ==============================================================================

# Reads a description and checks it against the symbols found in the given
# directories. Returns a dict with the keys cell, ports (name and direction),
# instances ({NAME CELL PINS} each) and symbols (cell -> path). With a pins
# command, each cell's pins come from {*}$pins CELL in place of a symbol, so
# that a layout can be read before its symbols exist.
proc schematics::read_description {path directories {pins ""}} {
    variable reading
    if {![file exists $path]} {
        error "description $path does not exist"
    }
    set reading [dict create cell "" ports {} instances {} symbols {} directories $directories \
        names {} seen_cell 0 seen_ports 0 pins $pins]

    set interp [interp create -safe]
    foreach command {cell ports instance} {
        interp alias $interp $command {} ::schematics::description_$command
    }

    # Whole commands are evaluated one by one, so that an error names the
    # line on which its command starts.
    set number 0
    set start 0
    set command ""
    set failure ""
    foreach line [split [read_text $path] \n] {
        incr number
        if {$command eq ""} {set start $number}
        append command $line \n
        if {![info complete $command] || [regexp {(?:^|[^\\])(?:\\\\)*\\$} $line]} continue
        if {[catch {$interp eval $command} message]} {
            set failure "$path:$start: $message"
            break
        }
        set command ""
    }
    interp delete $interp
    if {$failure eq "" && [string trim $command] ne ""} {
        set failure "$path:$start: unbalanced braces or quotes"
    }
    if {$failure ne ""} {
        error $failure
    }

    if {![dict get $reading seen_cell]} {
        error "$path: no cell line"
    }
    if {![dict get $reading seen_ports]} {
        error "$path: no ports line"
    }
    if {[llength [dict get $reading instances]] == 0} {
        error "$path: no instance"
    }
    set used {}
    foreach instance [dict get $reading instances] {
        foreach {pin net} [lindex $instance 2] {
            dict set used $net 1
        }
    }
    foreach {port direction} [dict get $reading ports] {
        if {![dict exists $used $port]} {
            error "$path: port $port is used by no instance"
        }
    }
    return [dict remove $reading names seen_cell seen_ports directories pins]
}

proc schematics::plain_name {name} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]
}

proc schematics::description_cell {args} {
    variable reading
    if {[llength $args] != 1} {
        error "cell takes one name, not '$args'"
    }
    if {[dict get $reading seen_cell]} {
        error "a second cell line"
    }
    set name [lindex $args 0]
    if {![plain_name $name]} {
        error "cell name '$name' is not a plain name"
    }
    dict set reading cell $name
    dict set reading seen_cell 1
}

proc schematics::description_ports {args} {
    variable reading
    if {[llength $args] != 1} {
        error "ports takes one list of names and directions, not '$args'"
    }
    if {[dict get $reading seen_ports]} {
        error "a second ports line"
    }
    set ports [lindex $args 0]
    if {[catch {llength $ports} count] || $count == 0 || $count % 2} {
        error "ports must be pairs of name and direction, not '$ports'"
    }
    set names {}
    foreach {name direction} $ports {
        if {![plain_name $name]} {
            error "port name '$name' is not a plain name"
        }
        if {$direction ni {in out inout}} {
            error "port $name has direction '$direction', not in, out or inout"
        }
        if {$name in $names} {
            error "port $name is given twice"
        }
        lappend names $name
    }
    dict set reading ports $ports
    dict set reading seen_ports 1
}

proc schematics::description_instance {args} {
    variable reading
    foreach word [concat {*}[lmap arg $args {split $arg " \t\n"}]] {
        if {[string first = $word] >= 0} {
            error "instance [lindex $args 0]: '$word' is a parameter, and no instance takes\
                parameters (repeat the instance in place of m=)"
        }
    }
    if {[llength $args] != 3} {
        error "instance takes a name, a cell and a pin list, not '$args'"
    }
    lassign $args name cell pins
    if {![regexp {^[Xx][A-Za-z0-9_]+$} $name]} {
        error "instance name '$name' must be X followed by letters, digits or _"
    }
    if {[dict exists $reading names $name]} {
        error "instance $name is used twice"
    }
    if {[catch {llength $pins} count] || $count % 2} {
        error "instance $name: pins must be pairs of pin and net, not '$pins'"
    }

    if {[dict get $reading pins] ne ""} {
        if {![plain_name $cell]} {
            error "instance $name: unknown cell '$cell'"
        }
        set symbol_pins [{*}[dict get $reading pins] $cell]
    } elseif {[dict exists $reading symbols $cell]} {
        set symbol [dict get $reading symbols $cell]
    } else {
        if {![plain_name $cell]} {
            error "instance $name: unknown symbol '$cell'"
        }
        set symbol [find_symbol $cell [dict get $reading directories]]
        if {$symbol eq ""} {
            error "instance $name: unknown symbol $cell (no $cell.sym in\
                [join [lmap directory [dict get $reading directories] {shown_path $directory}] {, }])"
        }
        dict set reading symbols $cell $symbol
    }
    if {[dict get $reading pins] eq ""} {
        set symbol_pins [dict keys [symbol_pins $symbol]]
    }

    set given {}
    foreach {pin net} $pins {
        if {$pin ni $symbol_pins} {
            error "instance $name: $cell has no pin $pin (its pins are $symbol_pins)"
        }
        if {[dict exists $given $pin]} {
            error "instance $name: pin $pin is given twice"
        }
        if {![regexp {^[A-Za-z0-9_]+$} $net]} {
            error "instance $name: net '$net' on pin $pin is not a plain name"
        }
        dict set given $pin $net
    }
    foreach pin $symbol_pins {
        if {![dict exists $given $pin]} {
            error "instance $name: pin $pin of $cell is left unconnected"
        }
    }
    dict set reading names $name 1
    dict lappend reading instances [list $name $cell $given]
}

# ==============================================================================
# Schematics
# ==============================================================================

# Places the instances in rows on the grid, puts a net label on each pin and
# the ports in a column on the left.
proc schematics::write_schematic {path design note} {
    variable version
    variable label_char

    set longest 4
    foreach instance [dict get $design instances] {
        foreach {pin net} [lindex $instance 2] {
            set longest [expr {max($longest, [string length $net])}]
        }
    }
    foreach {port direction} [dict get $design ports] {
        set longest [expr {max($longest, [string length $port])}]
    }
    set label_room [expr {10 * int(ceil($label_char * $longest / 10.0)) + 20}]

    set width 0
    set height 0
    set places {}
    dict for {cell symbol} [dict get $design symbols] {
        set pin_places [pin_places $symbol]
        dict set places $cell $pin_places
        foreach {name place} $pin_places {
            lassign $place x y
            set width [expr {max($width, 2 * abs($x))}]
            set height [expr {max($height, 2 * abs($y))}]
        }
    }
    set slot_width [expr {10 * int(ceil(($width + 2 * $label_room + 40) / 10.0))}]
    set slot_height [expr {10 * int(ceil(($height + 100) / 10.0))}]

    set count [llength [dict get $design instances]]
    set columns [expr {int(ceil(sqrt($count)))}]

    set text "v {$version\n* [file tail $path]\n* $note\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    set label 0
    set index 0
    foreach instance [dict get $design instances] {
        lassign $instance name cell pins
        set x [expr {($index % $columns) * $slot_width + $slot_width / 2}]
        set y [expr {($index / $columns) * $slot_height}]
        append text "C {$cell.sym} $x $y 0 0 {name=$name}\n"
        foreach {pin net} $pins {
            lassign [dict get $places $cell $pin] pin_x pin_y
            set flip [expr {$pin_x > 0}]
            append text "C {devices/lab_pin.sym} [number [expr {$x + $pin_x}]] [number [expr {$y + $pin_y}]]\
                0 $flip {name=l[incr label] sig_type=std_logic lab=$net}\n"
        }
        incr index
    }

    set port 0
    set symbol [dict create in ipin out opin inout iopin]
    foreach {name direction} [dict get $design ports] {
        set y [expr {$port * 40}]
        append text "C {devices/[dict get $symbol $direction].sym} [expr {-2 * $label_room}] $y 0 0\
            {name=p[incr port] lab=$name}\n"
    }
    write_text $path $text
}
