#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# hold_estimate.tcl   droop of the held output from chain leakage
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require csv
package require cmdline

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval hold {
    namespace import ::common::*
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # conditions of the hold bench at tt
    variable corner_libs {cornerMOShv.lib mos_tt cornerMOSlv.lib mos_tt cornerDIO.lib dio_tt}
    variable cap_section cap_typ
    variable temp        27

    # band of the estimated droop over the bench's droop
    variable band_low  [expr {1 / 1.5}]
    variable band_high 1.5

    # The parasitic matrix is read at 1 kHz, about the rate of the 1 ms hold,
    # so that nodes tied through on switches load the chain node they follow.
    variable ac_hz 1e3

    # a command must sit this close to a rail to be read as a logic level
    variable rail_v 0.1
    # A_k and O_k of a closed S_CPL agree to this
    variable joined_v 0.005
    # a stage net this far from its steady state is still charging
    variable settle_v 0.01
    # leakage summed over a node's ammeters against its source current
    variable sum_a 1e-15
}

proc hold::fail {message} {
    error "hold_estimate: $message"
}


# SPICE value with an engineering suffix
proc hold::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        fail "cannot read '$text' as a SPICE value"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# ==============================================================================
# Hold bias
# ==============================================================================

# quantity,value records; lines starting with # carry the run that wrote them
proc hold::read_bias {path} {
    set bias [dict create]
    set header 0
    set number 0
    foreach line [split [slurp $path "bias table"] \n] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set fields [csv::split $line]
        if {!$header} {
            if {$fields ne {quantity value}} {
                fail "$path line $number: expected the header 'quantity,value', found '$line'"
            }
            set header 1
            continue
        }
        lassign $fields quantity value
        if {[llength $fields] != 2 || $quantity eq "" || ![number $value]} {
            fail "$path line $number: cannot parse '$line'"
        }
        if {[dict exists $bias $quantity]} {
            fail "$path line $number: $quantity is given twice"
        }
        dict set bias $quantity $value
    }
    if {!$header} {
        fail "$path holds no header and no row"
    }
    foreach quantity {vdd peak_v t_peak least_v hold_ratio t_end t_bias c_load} {
        if {![dict exists $bias $quantity]} {
            fail "$path has no quantity $quantity"
        }
    }
    set ratio [expr {[dict get $bias least_v] / [dict get $bias peak_v]}]
    if {abs($ratio - [dict get $bias hold_ratio]) > 1e-4} {
        fail "$path: hold_ratio [dict get $bias hold_ratio] is not least_v over peak_v ([format %.5f $ratio])"
    }
    return $bias
}

proc hold::bias_volts {bias path net} {
    if {![dict exists $bias v:$net]} {
        fail "$path has no voltage v:$net"
    }
    return [dict get $bias v:$net]
}

# ==============================================================================
# Netlists
# ==============================================================================

# Subcircuits of a SPICE file: name -> {ports ... lines ...}. Continuation
# lines and instance parameters are not written by the netlisters, so a line
# starting with + is refused rather than read wrongly.
proc hold::subckts {path} {
    set cells [dict create]
    set cell ""
    set number 0
    foreach line [split [slurp $path netlist] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        if {[string match +* $line]} {
            fail "$path line $number: continuation lines are not read"
        }
        set words [split [regsub -all {\s+} $line " "]]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {$cell ne ""} {
                fail "$path line $number: .subckt inside $cell"
            }
            set cell [lindex $words 1]
            if {[dict exists $cells $cell]} {
                set cell ""
                continue
            }
            dict set cells $cell ports [lrange $words 2 end]
            dict set cells $cell lines {}
        } elseif {$key eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && ![string match .* $key]} {
            dict set cells $cell lines [concat [dict get $cells $cell lines] [list $words]]
        }
    }
    return $cells
}

proc hold::subckt {cells path name} {
    if {![dict exists $cells $name]} {
        fail "$path has no subcircuit $name"
    }
    return [dict get $cells $name]
}

# Instances of a subcircuit body: name, nets, cell. Parameters are refused.
proc hold::instances {body path} {
    set found {}
    foreach words [dict get $body lines] {
        if {![string match -nocase x* [lindex $words 0]] || [string first = [join $words]] >= 0} {
            fail "$path: cannot read '[join $words]' as an instance of a subcircuit"
        }
        lappend found [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
    }
    return $found
}

proc hold::ports {netlist cell} {
    set path [file join $netlist $cell.spice]
    return [dict get [subckt [subckts $path] $path $cell] ports]
}

# The chain and its stages from the pump and stage netlists. A stage is an
# instance of pump_stage named XS<k>; its A and O nets form chain node k.
proc hold::read_chain {netlist} {
    set pump_path [file join $netlist pulse_pump.spice]
    set stage_path [file join $netlist pump_stage.spice]
    set pump [subckt [subckts $pump_path] $pump_path pulse_pump]
    set stage [subckt [subckts $stage_path] $stage_path pump_stage]
    set stage_ports [dict get $stage ports]
    foreach port {A O VSS} {
        if {$port ni $stage_ports} {
            fail "$stage_path: pump_stage has no port $port"
        }
    }

    set stages [dict create]
    set chain [dict create]
    set others {}
    foreach instance [instances $pump $pump_path] {
        lassign $instance name nets cell
        if {$cell ne "pump_stage"} {
            lappend others $instance
            continue
        }
        if {![regexp -nocase {^xs([1-9])$} $name -> k] || [llength $nets] != [llength $stage_ports]} {
            fail "$pump_path: cannot read stage instance $name"
        }
        set pins [dict create]
        foreach port $stage_ports net $nets {
            dict set pins $port $net
        }
        dict set stages $k $pins
        dict set chain [dict get $pins A] $k
        dict set chain [dict get $pins O] $k
    }
    set count [dict size $stages]
    if {$count == 0} {
        fail "$pump_path holds no pump_stage instance"
    }
    for {set k 1} {$k <= $count} {incr k} {
        if {![dict exists $stages $k]} {
            fail "$pump_path has no stage XS$k"
        }
    }
    foreach instance $others {
        foreach net [lindex $instance 1] {
            if {[dict exists $chain $net]} {
                fail "$pump_path: [lindex $instance 0] is on chain net $net and is not counted"
            }
        }
    }
    if {[dict get $stages $count O] ne "VOUT"} {
        fail "$pump_path: O of stage $count is [dict get $stages $count O], not VOUT"
    }

    set parts {}
    foreach instance [instances $stage $stage_path] {
        lassign $instance name nets cell
        set ports [ports $netlist $cell]
        if {[llength $ports] != [llength $nets]} {
            fail "$stage_path: $name has [llength $nets] nets, $cell has [llength $ports] ports"
        }
        set wells_path [file join $netlist wells $cell.spice]
        set well_ports [dict get [subckt [subckts $wells_path] $wells_path ${cell}_wells] ports]
        lappend parts [list $name $cell $ports $nets $well_ports]
    }
    return [dict create stages $stages chain $chain parts $parts stage_ports $stage_ports]
}

# ==============================================================================
# Pump capacitor
# ==============================================================================

proc hold::kit_models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

# n (CJ w l + 2 CJSW (w + l)) over the units of the cell, with CJ from the
# kit's corner library and CJSW from the cmim_core model; w and l in um
proc hold::cmim_farad {netlist cell} {
    variable cap_section
    set models [kit_models]
    set corner_path [file join $models cornerCAP.lib]
    if {![regexp -nocase "\\.lib\\s+$cap_section\\s*\n(.*?)\\.endl" [slurp $corner_path "kit library"] -> body]
            || ![regexp -nocase -line {^\.param\s+cap_carea\s*=\s*(\S+)\s*$} $body -> carea]
            || ![number $carea]} {
        fail "no numeric cap_carea in section $cap_section of $corner_path"
    }
    set model_path [file join $models capacitors_mod.lib]
    if {![regexp -nocase -line {^\.model\s+cmim_core\s+\S+\s*\((.*)\)} [slurp $model_path "kit library"] -> model]
            || ![regexp -nocase {(?:^|\s)CJSW=(\S+)} $model -> cjsw] || ![number $cjsw]} {
        fail "no numeric CJSW of cmim_core in $model_path"
    }

    set path [file join $netlist $cell.spice]
    set total 0.0
    set units 0
    foreach words [dict get [subckt [subckts $path] $path $cell] lines] {
        if {[lindex $words 3] ne "cap_cmim"
                || ![regexp {^w=(\S+)u$} [lindex $words 4] -> w] || ![number $w]
                || ![regexp {^l=(\S+)u$} [lindex $words 5] -> l] || ![number $l]} {
            fail "$path: cannot read '[join $words]' as a cap_cmim unit"
        }
        set total [expr {$total + $carea * $w * $l + 2 * $cjsw * ($w + $l)}]
        incr units
    }
    if {$units == 0} {
        fail "$path: $cell holds no cap_cmim unit"
    }
    return [list $total $units $carea $cjsw]
}

# ==============================================================================
# Leakage deck
# ==============================================================================

# Every stage part but the pump capacitor, each pin on a chain node through
# its own ammeter, the chain nodes, VDD and the commands on sources at the
# hold bias. The stage's own nets float from the bench's voltages, except
# those named in held, which sit on sources. With ac set, the parasitic
# matrix is read too. Returns the deck, its ammeters (name, node, part), the
# node voltages, the cells and the floating nets with the bench's voltages.
proc hold::deck {design bias bias_path held ac} {
    variable corner_libs
    variable temp
    variable ac_hz
    set stages [dict get $design stages]
    set chain [dict get $design chain]
    set count [dict size $stages]

    set lines {}
    lappend lines "* hold_estimate: leakage and parasitics of the held chain" ""
    foreach {lib section} $corner_libs {
        lappend lines ".lib $lib $section"
    }
    lappend lines ".temp $temp" ".option gmin=1e-18" ""

    set cells {}
    foreach part [dict get $design parts] {
        set cell [lindex $part 1]
        if {$cell ni $cells && ![string match cmim_* $cell]} {
            lappend cells $cell
        }
    }
    foreach cell $cells {
        lappend lines ".include $cell.spice" ".include ${cell}_wells.spice"
    }
    lappend lines ""

    set vdd [dict get $bias vdd]
    lappend lines "vdd vdd 0 $vdd"
    set volts [dict create]
    for {set k 1} {$k <= $count} {incr k} {
        set a [bias_volts $bias $bias_path [bias_net [dict get $stages $k A]]]
        set o [bias_volts $bias $bias_path [bias_net [dict get $stages $k O]]]
        if {abs($a - $o) > $::hold::joined_v} {
            fail "$bias_path: A and O of stage $k differ by [format %.4f [expr {$a - $o}]] V, so S_CPL is not closed"
        }
        dict set volts $k [expr {($a + $o) / 2}]
        lappend lines "vn$k n$k 0 dc [format %.6f [dict get $volts $k]] ac 0"
    }

    set ammeters {}
    set floating [dict create]
    set commands {}
    for {set k 1} {$k <= $count} {incr k} {
        set pins [dict get $stages $k]
        lappend lines "" "* stage $k"
        set local [dict create]
        dict for {port net} $pins {
            if {[dict exists $chain $net]} {
                dict set local $port n[dict get $chain $net]
            } elseif {$net eq "VSS"} {
                dict set local $port 0
            } elseif {$net eq "VDD"} {
                dict set local $port vdd
            } elseif {[regexp -nocase {^(cgnd|ccpl|cvdd|rst)[0-9]+$} $net]} {
                set level [bias_volts $bias $bias_path [bias_net $net]]
                if {abs($level) > $::hold::rail_v && abs($level - $vdd) > $::hold::rail_v} {
                    fail "$bias_path: command $net is at $level V, not at a rail"
                }
                set source c_[string tolower $net]
                if {$source ni $commands} {
                    lappend lines "v$source $source 0 $level"
                    lappend commands $source
                }
                dict set local $port $source
            } else {
                set name s${k}_[string tolower $port]
                dict set local $port $name
                dict set floating $name [bias_volts $bias $bias_path [bias_net $net]]
            }
        }
        foreach part [dict get $design parts] {
            lassign $part name cell ports nets well_ports
            if {[string match cmim_* $cell]} {
                continue
            }
            set label s$k.$name
            set tag s${k}_[string tolower $name]
            set mapped {}
            foreach port $ports net $nets {
                lappend mapped [part_net $local $k $net $tag [string tolower $port] lines ammeters $label.$port]
            }
            lappend lines "x$tag [join $mapped] $cell"
            set well_nets {}
            foreach port $well_ports net [wells_nets $ports $nets $well_ports] {
                if {$port eq "SUB"} {
                    lappend well_nets 0
                } else {
                    lappend well_nets [part_net $local $k $net ${tag}_well [string tolower $port] lines ammeters $label.well.$port]
                }
            }
            lappend lines "xw_$tag [join $well_nets] ${cell}_wells"
            foreach net $nets {
                if {![dict exists $local $net] && ![string match -nocase vss $net]} {
                    dict set floating s${k}_[string tolower $net] \
                        [bias_volts $bias $bias_path xdut.xs$k.[string tolower $net]]
                }
            }
        }
    }

    set nodesets {}
    lappend lines ""
    dict for {net level} $floating {
        if {[dict exists $held $net]} {
            lappend lines "vh_$net $net 0 [dict get $held $net]"
        } else {
            lappend nodesets "v($net)=$level"
        }
    }
    if {$nodesets ne ""} {
        lappend lines ".nodeset [join $nodesets]"
    }

    # op, then the parasitic matrix column by column
    lappend lines "" ".control" "set num_threads=1" "op"
    foreach ammeter $ammeters {
        lappend lines "print i([lindex $ammeter 0])"
    }
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "print i(vn$k)"
    }
    foreach net [dict keys $floating] {
        if {[dict exists $held $net]} {
            lappend lines "print i(vh_$net)"
        } else {
            lappend lines "print v($net)"
        }
    }
    for {set j 1} {$j <= $count && $ac} {incr j} {
        lappend lines "alter @vn$j\[acmag\] = 1" "ac lin 1 $ac_hz $ac_hz"
        for {set i 1} {$i <= $count} {incr i} {
            lappend lines "let y_${i}_$j = -imag(i(vn$i))" "print y_${i}_$j"
        }
        lappend lines "alter @vn$j\[acmag\] = 0"
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $ammeters $volts $cells $floating]
}

# the name of a pump net in the bench, as ngspice writes it
proc hold::bias_net {net} {
    if {$net eq "VOUT"} {
        return vout
    }
    return xdut.[string tolower $net]
}

# The net of one part's pin: a stage port, an internal net of the stage, or
# a chain node, which gets an ammeter of its own.
proc hold::part_net {local k net tag port linesVar ammetersVar label} {
    upvar $linesVar lines $ammetersVar ammeters
    if {[dict exists $local $net]} {
        set node [dict get $local $net]
        if {[regexp {^n([0-9]+)$} $node -> chain_k]} {
            set meter v_${tag}_$port
            lappend lines "$meter $node ${tag}_$port 0"
            lappend ammeters [list $meter $chain_k $label]
            return ${tag}_$port
        }
        return $node
    }
    if {[string match -nocase vss $net]} {
        return 0
    }
    return s${k}_[string tolower $net]
}

# nets of the well include's ports, taken from the part's ports of the same name
proc hold::wells_nets {ports nets well_ports} {
    set found {}
    foreach port $well_ports {
        if {$port eq "SUB"} {
            lappend found 0
            continue
        }
        set index [lsearch -exact $ports $port]
        if {$index < 0} {
            fail "well port $port is not a port of the part ($ports)"
        }
        lappend found [lindex $nets $index]
    }
    return $found
}

proc hold::run_ngspice {work deck {seconds 600}} {
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the PATH"
    }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        fail "the kit has no $spiceinit"
    }
    file copy -force $spiceinit $work
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    # stderr apart, because its notes would split the printed lines
    set errors [file join $work [file rootname $deck].err]
    if {[catch {exec sh -c "cd '$work' && timeout $seconds ngspice -b $deck 2>[file tail $errors]"} output]} {
        fail "ngspice failed or timed out on $work/$deck: [string range $output end-600 end]"
    }
    set fd [open [file join $work [file rootname $deck].out] w]
    puts $fd $output
    close $fd
    append output \n[slurp $errors "ngspice messages"]
    foreach pattern {{^Error} {^ERROR} {no such vector} {singular matrix} {Timestep too small} {not found}} {
        if {[regexp -line -nocase $pattern $output]} {
            fail "ngspice reported '[regexp -inline -line -nocase ".*$pattern.*" $output]' on $work/$deck"
        }
    }
    return $output
}

proc hold::printed {output name} {
    set pattern "^[string map {( \\( ) \\) . \\. [ \\[ ] \\]} $name]\\s*=\\s*(\\S+)(?:\\s+at=\\s*\\S+)?\\s*$"
    if {![regexp -line -nocase $pattern $output -> value] || ![number $value]} {
        fail "ngspice printed no value of $name"
    }
    return $value
}

# ==============================================================================
# Ladder
# ==============================================================================

# Gaussian elimination with partial pivoting; matrix as a list of rows
proc hold::solve {matrix rhs} {
    set n [llength $rhs]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $rhs $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $col] == 0} {
            fail "the capacitance matrix is singular"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} {
                continue
            }
            set factor [expr {[lindex $matrix $row $col] / double([lindex $matrix $col $col])}]
            for {set c $col} {$c <= $n} {incr c} {
                lset matrix $row $c [expr {[lindex $matrix $row $c] - $factor * [lindex $matrix $col $c]}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {[lindex $matrix $i $n] / double([lindex $matrix $i $i])}]
    }
    return $x
}

# Capacitance matrix of the chain: C_k between node k-1 and node k (node 0
# is VSS), the load on the top node, and the parasitic matrix as measured.
proc hold::chain_matrix {count cmim load parasitic} {
    set matrix {}
    for {set i 1} {$i <= $count} {incr i} {
        set row {}
        for {set j 1} {$j <= $count} {incr j} {
            set value [dict get $parasitic $i $j]
            if {$i == $j} {
                set value [expr {$value + $cmim + ($i < $count ? $cmim : $load)}]
            } elseif {abs($i - $j) == 1} {
                set value [expr {$value - $cmim}]
            }
            lappend row $value
        }
        lappend matrix $row
    }
    return $matrix
}

# Weight of each node: dVOUT/dt for one ampere out of node k, in V/s per A.
# The top row of the inverse, from one solve of the transposed matrix.
proc hold::weights {matrix} {
    set count [llength $matrix]
    set transposed {}
    for {set j 0} {$j < $count} {incr j} {
        set row {}
        for {set i 0} {$i < $count} {incr i} {
            lappend row [lindex $matrix $i $j]
        }
        lappend transposed $row
    }
    set unit [lrepeat $count 0.0]
    lset unit end 1.0
    return [solve $transposed $unit]
}

# ==============================================================================
# Comparison
# ==============================================================================

# Returns the ratio of estimate over bench and whether it lies in the band.
proc hold::judge {estimate bench} {
    variable band_low
    variable band_high
    if {![number $estimate] || ![number $bench] || $bench <= 0 || $estimate <= 0} {
        fail "cannot compare a droop of '$estimate' with '$bench'"
    }
    set ratio [expr {double($estimate) / $bench}]
    return [list $ratio [expr {$ratio >= $band_low && $ratio <= $band_high}]]
}

# ==============================================================================
# Estimate
# ==============================================================================

# Leakage out of each chain node, by part, from one run of a deck
proc hold::leaks {output ammeters count} {
    set leak [dict create]
    set parts [dict create]
    for {set k 1} {$k <= $count} {incr k} {
        dict set leak $k 0.0
        dict set parts $k {}
    }
    foreach ammeter $ammeters {
        lassign $ammeter meter k label
        set current [printed $output i($meter)]
        dict set leak $k [expr {[dict get $leak $k] + $current}]
        dict lappend parts $k [list $label $current]
    }
    for {set k 1} {$k <= $count} {incr k} {
        set source [expr {-[printed $output i(vn$k)]}]
        if {abs($source - [dict get $leak $k]) > $::hold::sum_a} {
            fail "node $k: the ammeters sum to [dict get $leak $k] A, its source gives $source A"
        }
    }
    return [list $leak $parts]
}

proc hold::write_deck {work name text} {
    set fd [open [file join $work $name] w]
    puts -nonewline $fd $text
    close $fd
}

proc hold::estimate {bias_path netlist work} {
    variable settle_v
    set bias [read_bias $bias_path]
    set design [read_chain $netlist]
    set count [dict size [dict get $design stages]]
    set cap_cell [lindex [lsearch -inline -index 1 -glob [dict get $design parts] cmim_*] 1]
    if {$cap_cell eq ""} {
        fail "pump_stage holds no pump capacitor"
    }
    lassign [cmim_farad $netlist $cap_cell] cmim units carea cjsw
    set load [dict get $bias c_load]
    set window [expr {[dict get $bias t_end] - [dict get $bias t_peak]}]
    if {$window <= 0} {
        fail "$bias_path: t_end is not after t_peak"
    }

    # steady state of the stage nets, and the parasitic matrix
    file mkdir $work
    lassign [deck $design $bias $bias_path {} 1] text ammeters volts cells floating
    foreach cell $cells {
        file copy -force [file join $netlist $cell.spice] $work
        file copy -force [file join $netlist wells $cell.spice] [file join $work ${cell}_wells.spice]
    }
    write_deck $work hold_steady.sp $text
    set output [run_ngspice $work hold_steady.sp]
    lassign [leaks $output $ammeters $count] steady_leak -

    set omega [expr {2 * acos(-1) * $::hold::ac_hz}]
    set parasitic [dict create]
    for {set i 1} {$i <= $count} {incr i} {
        for {set j 1} {$j <= $count} {incr j} {
            dict set parasitic $i $j [expr {[printed $output y_${i}_$j] / $omega}]
        }
    }
    set weights [weights [chain_matrix $count $cmim $load $parasitic]]

    # A stage net whose steady state lies off the bench's voltage is still
    # charging in the bench. It is held there, so that the current into it,
    # drawn from the chain, is counted at the hold bias.
    set held [dict create]
    set settling {}
    dict for {net bench_v} $floating {
        set steady_v [printed $output v($net)]
        if {abs($steady_v - $bench_v) > $settle_v} {
            dict set held $net $bench_v
            lappend settling [list $net $bench_v $steady_v]
        }
    }
    lassign [deck $design $bias $bias_path $held 0] text ammeters
    write_deck $work hold_bias.sp $text
    set output [run_ngspice $work hold_bias.sp]
    lassign [leaks $output $ammeters $count] leak parts
    set charging {}
    foreach item $settling {
        lassign $item net bench_v steady_v
        lappend charging [list $net $bench_v $steady_v [printed $output i(vh_$net)]]
    }

    set slope 0.0
    set steady_slope 0.0
    set nodes {}
    for {set k 1} {$k <= $count} {incr k} {
        set weight [lindex $weights [expr {$k - 1}]]
        set rate [expr {$weight * [dict get $leak $k]}]
        set slope [expr {$slope + $rate}]
        set steady_slope [expr {$steady_slope + $weight * [dict get $steady_leak $k]}]
        lappend nodes [dict create node $k volts [dict get $volts $k] leak [dict get $leak $k] \
            steady [dict get $steady_leak $k] weight $weight parasitic [dict get $parasitic $k $k] \
            rate $rate parts [dict get $parts $k]]
    }
    set droop [expr {$slope * $window}]
    set bench [expr {[dict get $bias peak_v] - [dict get $bias least_v]}]
    set peak [dict get $bias peak_v]
    lassign [judge $droop $bench] ratio inside
    return [dict create nodes $nodes charging $charging cmim $cmim units $units carea $carea \
        cjsw $cjsw load $load window $window droop $droop steady_droop [expr {$steady_slope * $window}] \
        bench $bench ratio $ratio inside $inside peak $peak hold_ratio [expr {1 - $droop / $peak}] \
        bench_ratio [dict get $bias hold_ratio] t_bias [dict get $bias t_bias]]
}

proc hold::report {result} {
    puts [format "pump capacitor   %d units, %.1f fF (CJ %s F/um2, CJSW %s F/um)" \
        [dict get $result units] [expr {[dict get $result cmim] * 1e15}] [dict get $result carea] [dict get $result cjsw]]
    puts [format "load             %.1f fF" [expr {[dict get $result load] * 1e15}]]
    puts [format "bias             node voltages of the bench at %.1f us" [expr {[dict get $result t_bias] * 1e6}]]
    puts [format "window           %.1f us" [expr {[dict get $result window] * 1e6}]]
    puts ""
    puts "part                         node   leak (pA)"
    foreach node [dict get $result nodes] {
        foreach part [dict get $node parts] {
            lassign $part label current
            if {abs($current) >= 1e-16} {
                puts [format "%-28s %-6d %9.3f" $label [dict get $node node] [expr {$current * 1e12}]]
            }
        }
    }
    puts ""
    puts "charging net    bench (V)  steady (V)  takes (pA)"
    foreach item [dict get $result charging] {
        lassign $item net bench_v steady_v current
        puts [format "%-15s %9.3f %11.3f %11.3f" $net $bench_v $steady_v [expr {$current * 1e12}]]
    }
    puts ""
    puts "node  volts   leak (pA)  steady (pA)  parasitic (fF)  C seen (fF)  droop (mV)"
    foreach node [dict get $result nodes] {
        puts [format "node %d %6.3f %11.3f %12.3f %15.1f %12.1f %11.2f" [dict get $node node] [dict get $node volts] \
            [expr {[dict get $node leak] * 1e12}] [expr {[dict get $node steady] * 1e12}] \
            [expr {[dict get $node parasitic] * 1e15}] \
            [expr {1e15 / [dict get $node weight]}] \
            [expr {[dict get $node rate] * [dict get $result window] * 1e3}]]
    }
    puts ""
    puts [format "steady state     droop %.2f mV, every stage net settled" [expr {[dict get $result steady_droop] * 1e3}]]
    puts [format "estimate         droop %.2f mV, hold_ratio %.4f" [expr {[dict get $result droop] * 1e3}] [dict get $result hold_ratio]]
    puts [format "bench            droop %.2f mV, hold_ratio %.4f (peak %.4f V)" [expr {[dict get $result bench] * 1e3}] \
        [dict get $result bench_ratio] [dict get $result peak]]
    puts [format "ratio            %.3f, band %.3f to %.3f: %s" [dict get $result ratio] $::hold::band_low $::hold::band_high \
        [expr {[dict get $result inside] ? "inside" : "OUTSIDE"}]]
}

proc hold::main {argv} {
    variable root
    set options [list \
        [list bias.arg [file join $root analysis hold_bias.csv] "hold bias and bench figures"] \
        [list netlist.arg [file join $root netlist] "folder of the pump, stage and primitive netlists"] \
        [list work.arg [file join $root build hold_estimate] "folder of the ngspice deck"]]
    set usage "tclsh analysis/hold_estimate.tcl \[options\]"
    set given $argv
    if {[catch {cmdline::getoptions argv $options $usage} params]} {
        puts stderr "hold_estimate: unknown option or missing value in '[join $given]'\n$params"
        return 2
    }
    if {[llength $argv] > 0} {
        puts stderr "hold_estimate: unexpected argument '[lindex $argv 0]'\n[cmdline::usage $options $usage]"
        return 2
    }
    if {[catch {estimate [dict get $params bias] [dict get $params netlist] [dict get $params work]} result]} {
        puts stderr $result
        return 1
    }
    puts [format "%-16s %s" bias [dict get $params bias]]
    report $result
    return [expr {[dict get $result inside] ? 0 : 3}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [hold::main $argv]
}
