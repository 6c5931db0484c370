#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# schematic_wells.tcl   kit well diodes for a schematic netlist
# ------------------------------------------------------------------------------

namespace eval swells {
    variable script checks/schematic_wells.tcl
    variable usage [join {
        "usage: tclsh checks/schematic_wells.tcl ?-ground PORT? ?-instance LINE? ?-toplevel?"
        "       NETLIST TOP WELLS_DIR OUT"
        "-ground    port of TOP that takes every SUB terminal (VSS)"
        "-instance  the testbench's instance line of TOP (xdut PORTS... TOP)"
        "-toplevel  TOP is the netlist's own top level, not a .subckt"
    } \n]

    # devices with junctions
    variable junction_devices {d j m q z}

    # elements without a junction
    variable plain_elements {a b c e f g h i k l n o p r s t u v w y}

    # cards without connections
    variable plain_cards {
        .ac .csparam .dc .disto .four .func .ic .meas .measure .model .nodeset .noise
        .op .option .options .param .plot .print .probe .pz .save .sens .temp .tf .tran
        .width
    }
}

proc swells::fail {message} {
    error "schematic_wells: $message" {} SCHEMATIC_WELLS
}

# ==============================================================================
# Netlist text
# ==============================================================================

proc swells::read_text {path where} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read netlist $path$where"
    }
    set fd [open $path r]
    fconfigure $fd -encoding binary -translation binary
    set text [read $fd]
    close $fd
    if {![string is ascii $text] || [string first \0 $text] >= 0} {
        fail "$path is not a SPICE netlist (binary content)"
    }
    return [string map {\r ""} $text]
}

# Splits a line at blanks, keeping {...} and quoted text whole, and joins
# "w = 1", "w= 1" and "w =1" into one token.
proc swells::tokens {line where} {
    set tokens {}
    set current ""
    set depth 0
    set quote ""
    foreach char [split $line ""] {
        if {$quote ne ""} {
            append current $char
            if {$char eq $quote} {
                set quote ""
            }
        } elseif {$char in {' \"}} {
            append current $char
            set quote $char
        } elseif {$char eq "\{"} {
            append current $char
            incr depth
        } elseif {$char eq "\}"} {
            append current $char
            incr depth -1
            if {$depth < 0} {
                fail "$where: unbalanced braces in '$line'"
            }
        } elseif {[string is space $char] && $depth == 0} {
            if {$current ne ""} {
                lappend tokens $current
                set current ""
            }
        } else {
            append current $char
        }
    }
    if {$depth != 0 || $quote ne ""} {
        fail "$where: unbalanced braces or quotes in '$line'"
    }
    if {$current ne ""} {
        lappend tokens $current
    }

    set joined {}
    foreach token $tokens {
        if {[llength $joined] > 0 && ([string index [lindex $joined end] end] eq "="
                || [string index $token 0] eq "=")} {
            lset joined end [lindex $joined end]$token
        } else {
            lappend joined $token
        }
    }
    foreach token $joined {
        if {$token eq "=" || [string index $token 0] eq "=" || [string index $token end] eq "="} {
            fail "$where: parameter without a name or value in '$line'"
        }
    }
    return $joined
}

# Logical lines of a netlist and its .include files, as {text file number}:
# comments dropped, continuation lines joined, .control blocks skipped.
proc swells::logical_lines {path {chain {}} {where ""}} {
    set normal [file normalize $path]
    if {$normal in $chain} {
        fail "$path includes itself$where"
    }
    lappend chain $normal
    set text [read_text $path $where]

    set lines {}
    set number 0
    set control 0
    foreach raw [split $text \n] {
        incr number
        set here "$path line $number"
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set lower [string tolower $line]
        if {$control} {
            if {[regexp {^\.endc\M} $lower]} {
                set control 0
            }
            continue
        }
        if {[regexp {^\.control\M} $lower]} {
            set control 1
            continue
        }
        if {[regexp -nocase {^\.(include|inc)\M\s*(.*)$} $line -> - name]} {
            set name [string trim $name]
            set name [string trim $name {"'}]
            if {$name eq ""} {
                fail "$here: .include names no file"
            }
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend lines {*}[logical_lines $name $chain " (included at $here)"]
            continue
        }

        # inline comments
        regsub {;.*$} $line "" line
        regsub {\s\$.*$} $line "" line
        regsub {\s//.*$} $line "" line
        set line [string trim $line]

        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0 || [lindex $lines end 1] ne $path} {
                fail "$here: continuation line with no line to continue"
            }
            set last [lindex $lines end]
            lset lines end 0 "[lindex $last 0] [string range $line 1 end]"
            continue
        }
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\.end$} [string tolower $line]]} {
            break
        }
        lappend lines [list $line $path $number]
    }
    if {$control} {
        fail "$path: .control block without .endc"
    }
    return $lines
}

# ==============================================================================
# Netlist structure
# ==============================================================================

# Parses an instance line into {name nets cell params}, all lower case.
proc swells::instance_line {line where} {
    set tokens [tokens [string tolower $line] $where]
    set name [lindex $tokens 0]
    set words {}
    set params {}
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] >= 0} {
            if {![regexp {^([a-z_][a-z0-9_]*)=(.+)$} $token -> key value]} {
                fail "$where: cannot parse parameter '$token'"
            }
            lappend params $key $value
        } elseif {[llength $params] > 0} {
            fail "$where: node '$token' after a parameter in '$line'"
        } else {
            lappend words $token
        }
    }
    if {[llength $words] == 0} {
        fail "$where: instance $name names no subcircuit"
    }
    return [list $name [lrange $words 0 end-1] [lindex $words end] $params]
}

# Reads the whole netlist into a dict: cells (name -> ports, items, origin),
# top (items outside every .subckt) and globals.
proc swells::read_netlist {path} {
    variable junction_devices
    variable plain_elements
    variable plain_cards
    set cells [dict create]
    set top {}
    set globals {}
    set current ""
    foreach entry [logical_lines $path] {
        lassign $entry line file number
        set where "$file line $number"
        set lower [string tolower $line]
        set first [string index $lower 0]

        if {$first eq "."} {
            set card [lindex [split $lower] 0]
            switch -- $card {
                .subckt {
                    if {$current ne ""} {
                        fail "$where: .subckt inside .subckt $current"
                    }
                    set tokens [tokens $lower $where]
                    set name [lindex $tokens 1]
                    if {$name eq "" || [string first = $name] >= 0} {
                        fail "$where: .subckt without a name"
                    }
                    set ports {}
                    foreach token [lrange $tokens 2 end] {
                        if {$token eq "params:" || [string first = $token] >= 0} {
                            break
                        }
                        if {$token in $ports} {
                            fail "$where: port $token given twice on .subckt $name"
                        }
                        lappend ports $token
                    }
                    set current $name
                    set definition [dict create ports $ports items {} where $where \
                        text [list $tokens]]
                }
                .ends {
                    if {$current eq ""} {
                        fail "$where: .ends without .subckt"
                    }
                    set name [lindex [split $lower] 1]
                    if {$name ne "" && $name ne $current} {
                        fail "$where: .ends $name closes .subckt $current"
                    }
                    if {[dict exists $cells $current]} {
                        set earlier [dict get $cells $current]
                        if {[dict get $earlier text] ne [dict get $definition text]} {
                            fail "$where: .subckt $current is defined again with other\
                                contents (first at [dict get $earlier where]); ngspice\
                                would take one of them silently"
                        }
                    } else {
                        dict set cells $current $definition
                    }
                    set current ""
                }
                .global {
                    lappend globals {*}[lrange [tokens $lower $where] 1 end]
                }
                .lib {
                    # kit models, whose devices are no project cells
                    if {[llength [tokens $line $where]] != 3} {
                        fail "$where: only '.lib FILE SECTION' is read, not '$line'"
                    }
                }
                default {
                    if {$card ni $plain_cards} {
                        fail "$where: cannot read card '$card'"
                    }
                    if {$current ne "" && $card ni {.param .model .func}} {
                        fail "$where: card '$card' inside .subckt $current"
                    }
                }
            }
            if {$current ne "" && $card ne ".subckt"} {
                dict lappend definition text [tokens $lower $where]
            }
            continue
        }

        if {$first eq "x"} {
            set item [list instance {*}[instance_line $line $where] $where]
        } elseif {$first in $junction_devices} {
            set item [list device [lindex [tokens $lower $where] 0] {} {} {} $where]
        } elseif {$first in $plain_elements} {
            set item {}
        } else {
            fail "$where: cannot parse '[string range $line 0 60]'"
        }
        if {$current eq ""} {
            if {$item ne ""} {
                lappend top $item
            }
        } else {
            dict lappend definition text [tokens $lower $where]
            if {$item ne ""} {
                dict lappend definition items $item
            }
        }
    }
    if {$current ne ""} {
        fail "$path: .subckt $current has no .ends"
    }
    return [dict create cells $cells top $top globals $globals]
}

# ==============================================================================
# Well includes
# ==============================================================================

# Reads DIR/CELL.spice: its ports, its diodes and its text.
proc swells::read_wells {dir cell} {
    set path [file join $dir $cell.spice]
    set text [read_text $path ""]
    set ports ""
    set diodes {}
    set closed 0
    foreach entry [logical_lines $path] {
        lassign $entry line - number
        set where "$path line $number"
        set tokens [tokens [string tolower $line] $where]
        if {[lindex $tokens 0] eq ".subckt"} {
            if {$ports ne ""} {
                fail "$where: a second .subckt in a well include"
            }
            if {[lindex $tokens 1] ne "${cell}_wells"} {
                fail "$where: .subckt [lindex $tokens 1] in place of ${cell}_wells"
            }
            set ports [lrange $tokens 2 end]
            if {[llength $ports] == 0} {
                fail "$where: ${cell}_wells has no port"
            }
        } elseif {[lindex $tokens 0] eq ".ends" && $ports ne "" && !$closed} {
            set closed 1
        } elseif {[string match -nocase x* $line]} {
            if {$ports eq "" || $closed} {
                fail "$where: a diode outside ${cell}_wells"
            }
            lassign [instance_line $line $where] name nets model
            foreach net $nets {
                if {$net ni $ports} {
                    fail "$where: diode $name is on $net, which is no port of ${cell}_wells"
                }
            }
            lappend diodes [list $name $model $nets]
        } else {
            fail "$where: cannot parse '[string range $line 0 60]'"
        }
    }
    if {$ports eq "" || !$closed} {
        fail "$path holds no complete .subckt ${cell}_wells"
    }
    if {[llength [lsearch -all -exact $ports sub]] != 1} {
        fail "$path: ${cell}_wells must have exactly one SUB port"
    }
    return [dict create ports $ports diodes $diodes text $text path $path]
}

# ==============================================================================
# Hierarchy
# ==============================================================================

# Flattened name of a net of the cell at path, as ngspice names it: the
# instance names down to the cell, joined by dots, then the net.
proc swells::flat_net {net path ports globals} {
    if {$net in {0 gnd}} {
        return 0
    }
    if {$net in $globals} {
        return $net
    }
    if {[dict exists $ports $net]} {
        return [dict get $ports $net]
    }
    if {$path eq ""} {
        return $net
    }
    return $path.$net
}

# Well includes are read once each.
proc swells::wells_of {cell} {
    variable wells_dir
    variable wells_read
    if {![dict exists $wells_read $cell]} {
        dict set wells_read $cell [read_wells $wells_dir $cell]
    }
    return [dict get $wells_read $cell]
}

proc swells::is_primitive {cell} {
    variable wells_dir
    return [file isfile [file join $wells_dir $cell.spice]]
}

# A cell of devices alone, which needs a well include of its own.
proc swells::is_leaf {netlist cell} {
    set leaf 0
    foreach item [dict get $netlist cells $cell items] {
        lassign $item kind name nets child
        if {$kind eq "device"} {
            set leaf 1
        } elseif {[dict exists $netlist cells $child]} {
            return 0
        } else {
            set leaf 1
        }
    }
    return $leaf
}

# Visits the items of one own cell at path; ports maps its ports to flat nets.
proc swells::walk {netlist items path ports stack} {
    variable wells_dir
    variable found
    variable ground
    set globals [dict get $netlist globals]
    set inside [expr {$stack eq "" ? "the top level" : [lindex $stack end]}]

    foreach item $items {
        lassign $item kind name nets child params where
        set instance [expr {$path eq "" ? $name : "$path.$name"}]
        if {$kind eq "device"} {
            fail "$where: device $name in $inside lies outside every primitive, so\
                no well include covers its junctions"
        }
        if {![dict exists $netlist cells $child]} {
            if {[is_primitive $child]} {
                fail "$where: $child of $instance has a well include but no .subckt in the netlist"
            }
            fail "$where: unknown subcircuit $child (instance $instance in $inside);\
                a kit device may stand only inside a primitive"
        }
        set pins [dict get $netlist cells $child ports]
        if {[llength $nets] != [llength $pins]} {
            fail "$where: $instance gives [llength $nets] nets to $child, which has\
                [llength $pins] pins"
        }
        if {[dict exists $params m]} {
            fail "$where: m=[dict get $params m] on $instance of own subcircuit $child;\
                ngspice can drop it, so the instance must be repeated"
        }
        if {$child in $stack} {
            fail "$where: $child instantiates itself through [join [concat $stack $child] { > }]"
        }

        set map [dict create]
        foreach pin $pins net $nets {
            dict set map $pin [flat_net $net $path $ports $globals]
        }

        if {[is_primitive $child]} {
            if {[dict size $params] > 0} {
                fail "$where: parameters [dict keys $params] on primitive instance $instance;\
                    its well include is sized for the drawn cell"
            }
            set wells [wells_of $child]
            set terminals {}
            foreach port [dict get $wells ports] {
                if {$port eq "sub"} {
                    lappend terminals $ground
                } elseif {$port ni $pins} {
                    fail "[dict get $wells path]: port [string toupper $port] of ${child}_wells\
                        is no pin of $child (.subckt at [dict get $netlist cells $child where])"
                } else {
                    lappend terminals [dict get $map $port]
                }
            }
            lappend found [dict create path $instance cell $child terminals $terminals wells $wells]
        } elseif {[is_leaf $netlist $child]} {
            fail "$where: $child of $instance holds devices but has no well include\
                [file join $wells_dir $child.spice]"
        } else {
            walk $netlist [dict get $netlist cells $child items] $instance $map [concat $stack $child]
        }
    }
}

# ==============================================================================
# Include text
# ==============================================================================

proc swells::include_text {netlist_path top bench ground_port ground_net toplevel} {
    variable script
    variable found
    variable wells_dir
    set rule "* [string repeat - 77]"
    set title "[file rootname [file tail $::swells::out]].spice"

    lappend lines $rule "* $title   kit well diodes of the $top schematic" $rule
    lappend lines "* Generated by $script. Do not edit."
    lappend lines "* netlist   $netlist_path"
    if {$toplevel} {
        lappend lines "* top       the netlist's own top level ($top)"
    } else {
        lappend lines "* top       $top"
        lappend lines "* testbench $bench"
    }
    lappend lines "* wells     $wells_dir"
    if {$toplevel} {
        lappend lines "* substrate $ground_net"
    } else {
        lappend lines "* substrate [string toupper $ground_port] of $top, testbench net $ground_net"
    }
    lappend lines "* Inner nets carry the names that ngspice gives them when it flattens the"
    lappend lines "* netlist, the instance path and the net joined by dots. The diodes are kit"
    lappend lines "* devices of cornerDIO.lib, which the deck loads."
    lappend lines ""

    lappend lines "* [string repeat = 77]" "* Well diodes of each primitive instance" "* [string repeat = 77]"
    set names {}
    set used [dict create]
    set count 0
    foreach entry $found {
        dict with entry {}
        set ports [dict get $wells ports]
        set name xwells_[string map {. _} $path]
        if {$name in $names} {
            fail "two primitive instances give the include instance name $name"
        }
        lappend names $name
        dict set used $cell $wells

        lappend lines ""
        lappend lines "* $path  $cell"
        set pairs {}
        foreach port $ports terminal $terminals {
            lappend pairs "[string toupper $port]=$terminal"
        }
        lappend lines "*   pins    [join $pairs { }]"
        if {[llength [dict get $wells diodes]] == 0} {
            lappend lines "*   no well in this cell, so no diode"
        }
        foreach diode [dict get $wells diodes] {
            lassign $diode diode_name model diode_nets
            set on {}
            foreach net $diode_nets {
                lappend on [lindex $terminals [lsearch -exact $ports $net]]
            }
            lappend lines "*   $diode_name $model on [join $on { }]"
            incr count
        }
        lappend lines "$name [join $terminals { }] ${cell}_wells"
    }

    lappend lines "" "* [string repeat = 77]" "* Well subcircuits, copied from $wells_dir" "* [string repeat = 77]"
    dict for {cell wells} $used {
        lappend lines "" {*}[split [string trimright [dict get $wells text] \n] \n]
    }
    return [list [join $lines \n]\n [llength $found] $count]
}

# ==============================================================================
# Run
# ==============================================================================

proc swells::run {argv} {
    variable usage
    variable wells_dir
    variable found {}
    variable wells_read [dict create]
    variable ground
    variable out

    set ground_port vss
    set bench ""
    set toplevel 0
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option]
        switch -- $option {
            -ground {
                set argv [lassign $argv ground_port]
                set ground_port [string tolower $ground_port]
            }
            -instance {
                set argv [lassign $argv bench]
            }
            -toplevel {
                set toplevel 1
            }
            default {
                fail "unknown option $option\n$usage"
            }
        }
    }
    if {[llength $argv] != 4 || $ground_port eq ""} {
        fail "wrong arguments\n$usage"
    }
    lassign $argv netlist_path top wells_dir target
    set top [string tolower $top]

    # The old include is removed first, so a guard keeps an argument in the
    # wrong place from removing an input.
    if {[file isdirectory $target]} {
        fail "the include $target is a folder"
    }
    if {[file normalize $target] eq [file normalize $netlist_path]} {
        fail "the include $target would replace the netlist"
    }
    if {[file normalize [file dirname $target]] eq [file normalize $wells_dir]} {
        fail "the include $target would lie among the well includes of $wells_dir"
    }
    set out $target
    file delete -force $out $out.part

    if {![file isdirectory $wells_dir]} {
        fail "no folder of well includes $wells_dir"
    }
    set netlist [read_netlist $netlist_path]

    if {$toplevel} {
        if {$bench ne ""} {
            fail "-instance has no use with -toplevel"
        }
        set used {}
        foreach item [dict get $netlist top] {
            lappend used {*}[lindex $item 2]
        }
        if {$ground_port ni $used && $ground_port ni {0 gnd}} {
            fail "ground net [string toupper $ground_port] is no net of the top level of $netlist_path"
        }
        set ground [flat_net $ground_port "" {} [dict get $netlist globals]]
        walk $netlist [dict get $netlist top] "" {} {}
    } else {
        if {![dict exists $netlist cells $top]} {
            fail "no .subckt $top in $netlist_path"
        }
        set ports [dict get $netlist cells $top ports]
        if {$bench eq ""} {
            set bench "xdut [string toupper [join $ports { }]] $top"
        }
        set where "-instance '$bench'"
        if {![string match -nocase x* $bench]} {
            fail "$where: the testbench's instance must be a subcircuit instance (x...)"
        }
        lassign [instance_line $bench $where] name nets cell params
        if {$cell ne $top} {
            fail "$where instantiates $cell, not $top"
        }
        if {$ground_port ni $ports} {
            fail "ground port [string toupper $ground_port] is no port of $top ([string toupper [join $ports { }]])"
        }
        if {[llength $nets] != [llength $ports]} {
            fail "$where gives [llength $nets] nets to $top, which has [llength $ports] ports"
        }
        set ground [flat_net [lindex $nets [lsearch -exact $ports $ground_port]] "" {} \
            [dict get $netlist globals]]
        walk $netlist [list [list instance $name $nets $cell $params $where]] "" {} {}
    }
    if {[llength $found] == 0} {
        fail "no primitive instance below $top in $netlist_path"
    }

    lassign [include_text $netlist_path $top $bench $ground_port $ground $toplevel] text instances diodes
    if {[catch {
        set fd [open $out.part w]
        puts -nonewline $fd $text
        close $fd
        file rename -force $out.part $out
    } message]} {
        fail "cannot write $out: $message"
    }
    puts "schematic_wells: wrote $out, $instances primitive instances, $diodes diodes"
}

if {[catch {swells::run $argv} message options]} {
    if {[dict get $options -errorcode] ne "SCHEMATIC_WELLS"} {
        set message "schematic_wells: internal error: $message"
    }
    puts stderr $message
    if {[info exists swells::out] && [file isfile $swells::out]} {
        file delete -force $swells::out
    }
    if {[info exists swells::out] && [file isfile $swells::out.part]} {
        file delete -force $swells::out.part
    }
    exit 1
}
