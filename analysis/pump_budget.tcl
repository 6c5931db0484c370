#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# pump_budget.tcl   stage time constants, peak and rise of the pump
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require csv
package require json
package require cmdline

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval budget {
    namespace import ::common::*
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # sizes the figures assume
    variable stages    5
    variable mp1_um    60.0
    variable mp2_um    60.0
    variable load_ff   100.0
    variable supplies  {0.8 1.2}
    variable corners   {tt ss_cold ff_hot sf fs}

    # schedule of Enable rising
    variable nonoverlap_ns 1.0
    variable handoff_ns    1.0
    variable settle_taus   2.0
    variable last_taus     2.3
    variable settle_corner ss_cold

    # rows of the primitives run
    variable ron_row  mp_ron_w30
    variable ron_unit ohm*um
    variable cmim_row  cmim_c_w9p2_r4_c4
    variable cmim_unit fF

    variable node_columns {stage node plate_fF junction_fF channel_fF well_fF wiring}
}

proc budget::fail {message} {
    error "pump_budget: $message"
}


# ==============================================================================
# Inputs
# ==============================================================================

# Returns number, line and fields of every record after the header, which
# must name the columns. Blank lines and lines starting with # are skipped.
proc budget::csv_records {path what columns} {
    set records {}
    set header 0
    set number 0
    foreach line [split [slurp $path $what] \n] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set fields [csv::split $line]
        if {!$header} {
            if {$fields ne $columns} {
                fail "$path line $number: expected the header '[join $columns ,]', found '$line'"
            }
            set header 1
            continue
        }
        lappend records $number $line $fields
    }
    if {!$header} {
        fail "$path holds no header and no row"
    }
    return $records
}

# values.csv of signoff: row,where,value,unit,netlist. Lines starting with #
# are skipped, so a copy can carry a header naming its run.
proc budget::read_values {path} {
    set values [dict create]
    foreach {number line fields} [csv_records $path "values file" {row where value unit netlist}] {
        lassign $fields row where value unit netlist
        if {[llength $fields] != 5 || $row eq "" || $where eq "" || ![number $value]} {
            fail "$path line $number: cannot parse '$line'"
        }
        if {[dict exists $values $row $where]} {
            fail "$path line $number: row $row at $where is given twice"
        }
        dict set values $row $where [list $value $unit $netlist]
    }
    return $values
}

proc budget::corner_figure {values path row corner unit} {
    if {![dict exists $values $row]} {
        fail "$path has no row $row"
    }
    if {![dict exists $values $row $corner]} {
        fail "$path has no row $row at corner $corner"
    }
    lassign [dict get $values $row $corner] value found
    if {$found ne $unit} {
        fail "$path gives $row at $corner in '$found', not in '$unit'"
    }
    if {$value <= 0} {
        fail "$path gives $row at $corner as $value $unit"
    }
    return $value
}

# report.json of the primitives run; only its figures are read
proc budget::read_report {path} {
    set text [slurp $path "report"]
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        fail "cannot parse report $path as JSON"
    }
    if {![dict exists $report name] || [dict get $report name] ne "primitives"} {
        fail "$path is not the report of signoff/primitives.toml"
    }
    if {![dict exists $report figures]} {
        fail "$path holds no figures"
    }
    return [dict get $report figures]
}

proc budget::report_figure {figures path name} {
    if {![dict exists $figures $name]} {
        fail "$path has no figure $name"
    }
    set value [dict get $figures $name]
    if {![number $value] || $value < 0} {
        fail "$path gives $name as '$value'"
    }
    return $value
}

# Node table: one line for each A and O node. wiring holds CELL*SHARE items,
# each adding SHARE times CELL.wiring_fF of the report, or a dash.
proc budget::read_nodes {path} {
    variable node_columns
    variable stages
    set nodes [dict create]
    foreach {number line fields} [csv_records $path "node table" $node_columns] {
        if {[llength $fields] != [llength $node_columns]} {
            fail "$path line $number: cannot parse '$line'"
        }
        lassign $fields stage node plate junction channel well wiring
        if {![string is integer -strict $stage] || $stage < 1 || $stage > $stages || $node ni {A O}} {
            fail "$path line $number: cannot parse '$line'"
        }
        foreach term [list $plate $junction $channel $well] {
            if {![number $term] || $term < 0} {
                fail "$path line $number: cannot parse '$line'"
            }
        }
        set shares {}
        if {[string trim $wiring] ne "-"} {
            foreach item $wiring {
                if {![regexp {^([A-Za-z0-9_]+)\*([0-9.]+)$} $item -> cell share] || ![number $share]} {
                    fail "$path line $number: cannot parse wiring item '$item'"
                }
                lappend shares $cell $share
            }
            if {$shares eq ""} {
                fail "$path line $number: cannot parse '$line'"
            }
        }
        if {[dict exists $nodes $node$stage]} {
            fail "$path line $number: node $node$stage is given twice"
        }
        dict set nodes $node$stage [list [expr {$plate + $junction + $channel + $well}] $shares]
    }
    for {set k 1} {$k <= $stages} {incr k} {
        foreach node {A O} {
            if {![dict exists $nodes $node$k]} {
                fail "$path has no line for node $node$k"
            }
        }
    }
    return $nodes
}

# Node capacitance in fF, with the extracted wiring of the listed cells.
proc budget::node_caps {nodes figures report_path} {
    set caps [dict create]
    dict for {name entry} $nodes {
        lassign $entry sum shares
        foreach {cell share} $shares {
            set sum [expr {$sum + $share * [report_figure $figures $report_path $cell.wiring_fF]}]
        }
        dict set caps $name $sum
    }
    return $caps
}

# The two rows of the specification, from its [[spec]] tables.
proc budget::read_limits {path} {
    set rows [dict create]
    set block ""
    foreach line [split [slurp $path "limits file"] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict exists $block name]} {
                dict set rows [dict get $block name] $block
            }
            set block [expr {$line eq "\[\[spec\]\]" ? [dict create spec 1] : ""}]
        } elseif {$block ne "" && [regexp {^(\w+)\s*=\s*(\S+)} $line -> key value]} {
            dict set block $key [string trim $value \"]
        }
    }
    if {[dict exists $block name]} {
        dict set rows [dict get $block name] $block
    }

    set limits [dict create]
    foreach {row bound} {peak_ratio min rise_ns max} {
        if {![dict exists $rows $row]} {
            fail "$path has no \[\[spec\]\] row $row"
        }
        if {![dict exists $rows $row $bound] || ![number [dict get $rows $row $bound]]} {
            fail "$path gives row $row no numeric $bound"
        }
        dict set limits $row [dict get $rows $row $bound]
    }
    return $limits
}

# ==============================================================================
# Models
# ==============================================================================

# Nodes that the step of stage k charges: O_k to O_5 and A_(k+1) to A_5.
proc budget::downstream {k} {
    variable stages
    set names {}
    for {set j $k} {$j <= $stages} {incr j} {
        lappend names O$j
        if {$j > $k} {
            lappend names A$j
        }
    }
    return $names
}

# Elmore model (1) with C_par the mean of the nodes that the step charges,
# and the second figure, which adds S_VDD_k times all of them and the load.
# Ohm times fF gives 1e-6 ns.
proc budget::time_constants {r_cpl r_vdd caps} {
    variable stages
    variable load_ff
    set result [dict create]
    for {set k $stages} {$k >= 1} {incr k -1} {
        set names [downstream $k]
        set total 0.0
        foreach name $names {
            set total [expr {$total + [dict get $caps $name]}]
        }
        set cpar [expr {$total / [llength $names]}]
        set n [expr {$stages - $k + 1}]
        set weight 0
        for {set i 1} {$i <= $n} {incr i} {
            incr weight [expr {$i + 1}]
        }
        set elmore [expr {1e-6 * ($weight * $r_cpl * $cpar + $n * $r_cpl * $load_ff)}]
        set cdown [expr {$total + $load_ff}]
        set second [expr {$elmore + 1e-6 * $r_vdd * $cdown}]
        dict set result $k [dict create cpar $cpar cdown $cdown elmore $elmore second $second]
    }
    return $result
}

# Capacitive ladder of the active phase. Node j joins A_j and O_j; C_(j+1)
# leads up from it and the load hangs on the top node. gain(k,j) is the share
# of a step at O_k that reaches node j.
proc budget::ladder {cmim caps} {
    variable stages
    variable load_ff
    set shunt [dict create]
    for {set j 1} {$j <= $stages} {incr j} {
        dict set shunt $j [expr {[dict get $caps A$j] + [dict get $caps O$j]}]
    }
    dict set shunt $stages [expr {[dict get $shunt $stages] + $load_ff}]

    # capacitance to ground seen at node j, looking up the ladder
    set seen [dict create $stages [dict get $shunt $stages]]
    for {set j [expr {$stages - 1}]} {$j >= 1} {incr j -1} {
        set above [dict get $seen [expr {$j + 1}]]
        dict set seen $j [expr {[dict get $shunt $j] + $cmim * $above / ($cmim + $above)}]
    }

    set gains [dict create]
    for {set k 1} {$k <= $stages} {incr k} {
        set gain 1.0
        dict set gains $k $k $gain
        for {set j [expr {$k + 1}]} {$j <= $stages} {incr j} {
            set gain [expr {$gain * $cmim / ($cmim + [dict get $seen $j])}]
            dict set gains $k $j $gain
        }
    }

    # stage outputs over VDD; O_j sums the steps of stages 1 to j
    set outputs [dict create]
    for {set j 1} {$j <= $stages} {incr j} {
        set sum 0.0
        for {set k 1} {$k <= $j} {incr k} {
            set sum [expr {$sum + [dict get $gains $k $j]}]
        }
        dict set outputs $j $sum
    }
    return [dict create gains $gains outputs $outputs ratio [dict get $outputs $stages]]
}

# Stages 5 to 2 each take non-overlap, settling delay and hand-off; stage 1
# takes its non-overlap and 90% of its own step.
proc budget::rise {settles tau_first} {
    variable stages
    variable nonoverlap_ns
    variable handoff_ns
    variable last_taus
    set total 0.0
    for {set k $stages} {$k >= 2} {incr k -1} {
        set total [expr {$total + $nonoverlap_ns + [dict get $settles $k] + $handoff_ns}]
    }
    return [expr {$total + $nonoverlap_ns + $last_taus * $tau_first}]
}

# Key of the greatest (or least) value of a dict; the first wins a tie.
proc budget::extreme {values sense} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || ($sense eq "max" && $value > $top) || ($sense eq "min" && $value < $top)} {
            set best $key
            set top $value
        }
    }
    if {$best eq ""} {
        fail "nothing to pick the $sense of"
    }
    return $best
}

proc budget::judge {corner ratio rise limits} {
    set misses {}
    set floor [dict get $limits peak_ratio]
    set ceiling [dict get $limits rise_ns]
    if {$ratio < $floor} {
        lappend misses [format "miss  peak_ratio  %-8s %.3f under %s" $corner $ratio $floor]
    }
    if {$rise > $ceiling} {
        lappend misses [format "miss  rise_ns     %-8s %.1f ns over %s ns" $corner $rise $ceiling]
    }
    return $misses
}

# ==============================================================================
# Evaluation
# ==============================================================================

# figures: dict corner -> {ron ohm*um cmim fF}; caps: dict node -> fF.
proc budget::evaluate {figures caps limits} {
    variable mp1_um
    variable mp2_um
    variable settle_corner
    variable settle_taus
    variable stages

    if {![dict exists $figures $settle_corner]} {
        fail "the settling delay needs corner $settle_corner"
    }
    set result [dict create corners {}]
    dict for {corner figure} $figures {
        set ron [dict get $figure ron]
        set cmim [dict get $figure cmim]
        set r_cpl [expr {$ron / $mp2_um}]
        set r_vdd [expr {$ron / $mp1_um}]
        dict set result corners $corner [dict create r_cpl $r_cpl r_vdd $r_vdd cmim $cmim \
            taus [time_constants $r_cpl $r_vdd $caps] ladder [ladder $cmim $caps]]
    }

    set settles [dict create]
    dict for {k tau} [dict get $result corners $settle_corner taus] {
        dict set settles $k [expr {$settle_taus * [dict get $tau second]}]
    }
    dict set result settles $settles
    set slots [dict filter $settles script {k value} {expr {$k > 1}}]
    dict set result longest [extreme $slots max]

    set misses {}
    set ratios [dict create]
    set rises [dict create]
    dict for {corner entry} [dict get $result corners] {
        set ratio [dict get $entry ladder ratio]
        set time [rise $settles [dict get $entry taus 1 second]]
        dict set result corners $corner rise $time
        dict set ratios $corner $ratio
        dict set rises $corner $time
        lappend misses {*}[judge $corner $ratio $time $limits]
    }
    dict set result least_peak [extreme $ratios min]
    dict set result greatest_rise [extreme $rises max]
    dict set result misses $misses
    return $result
}

# ==============================================================================
# Report
# ==============================================================================

proc budget::print_legend {} {
    variable settle_taus
    variable settle_corner
    variable last_taus
    variable nonoverlap_ns
    variable handoff_ns
    puts "R_Sw       MP2 on-resistance: values row mp_ron_w30 over the MP2 width"
    puts "R_VDD      MP1 on-resistance: values row mp_ron_w30 over the MP1 width"
    puts "C_k        pump capacitor: values row cmim_c_w9p2_r4_c4"
    puts "C_par      mean node capacitance (node table and report wiring) over the"
    puts "           nodes that the step charges, O_k to O_5 and A_(k+1) to A_5"
    puts "C_down     the same nodes and the load, all behind S_VDD_k"
    puts "tau (1)    Elmore model (1) from R_Sw, C_par and the load"
    puts "tau S_VDD  tau (1) plus R_VDD times C_down"
    puts "settle     $settle_taus tau S_VDD at $settle_corner, the same delay at every corner"
    puts "slot       $nonoverlap_ns ns non-overlap, settle and $handoff_ns ns hand-off for stages 5 to 2,"
    puts "           $nonoverlap_ns ns non-overlap and $last_taus tau S_VDD (90% of its step) for stage 1"
    puts "step       share of the VDD step at O_k that reaches VOUT (capacitive ladder)"
    puts "peak       stage outputs with every step settled (the ladder is linear, so"
    puts "           VOUT/VDD holds at both supplies)"
    puts "rise       sum of the slots, Enable to VOUT at 90%"
}

proc budget::print_corner {result corner} {
    variable stages
    variable supplies
    variable nonoverlap_ns
    variable handoff_ns
    variable last_taus
    set entry [dict get $result corners $corner]
    set ladder [dict get $entry ladder]

    puts [string repeat = 78]
    puts "corner $corner"
    puts [string repeat = 78]
    puts [format "R_Sw %.1f ohm, R_VDD %.1f ohm, C_k %.1f fF" \
        [dict get $entry r_cpl] [dict get $entry r_vdd] [dict get $entry cmim]]
    puts ""
    puts [format "%-6s %8s %8s %9s %10s %8s %8s %7s" stage C_par C_down "tau (1)" "tau S_VDD" settle slot step]
    puts [format "%-6s %8s %8s %9s %10s %8s %8s %7s" "" fF fF ns ns ns ns VDD]
    for {set k $stages} {$k >= 1} {incr k -1} {
        set tau [dict get $entry taus $k]
        if {$k > 1} {
            set settle [dict get $result settles $k]
            set slot [expr {$nonoverlap_ns + $settle + $handoff_ns}]
            set settle [format %.2f $settle]
        } else {
            set settle -
            set slot [expr {$nonoverlap_ns + $last_taus * [dict get $tau second]}]
        }
        puts [format "%-6d %8.1f %8.1f %9.3f %10.3f %8s %8.2f %7.3f" $k \
            [dict get $tau cpar] [dict get $tau cdown] [dict get $tau elmore] [dict get $tau second] \
            $settle $slot [dict get $ladder gains $k $stages]]
    }
    puts ""
    puts [format "%-10s %7s %7s %7s %7s %7s %9s" peak O_1 O_2 O_3 O_4 O_5 VOUT/VDD]
    foreach vdd $supplies {
        set line [format "%-10s" "VDD $vdd V"]
        for {set j 1} {$j <= $stages} {incr j} {
            append line [format " %6.2fV" [expr {$vdd * [dict get $ladder outputs $j]}]]
        }
        puts [format "%s %9.3f" $line [dict get $ladder ratio]]
    }
    puts ""
    puts [format "rise %.1f ns" [dict get $entry rise]]
}

proc budget::print_result {result limits} {
    print_legend
    puts ""
    foreach corner [dict keys [dict get $result corners]] {
        print_corner $result $corner
        puts ""
    }
    puts [string repeat = 78]
    puts "summary"
    puts [string repeat = 78]
    set least [dict get $result least_peak]
    set greatest [dict get $result greatest_rise]
    set longest [dict get $result longest]
    puts [format "least peak ratio        %.3f at %s (peak_ratio at least %s)" \
        [dict get $result corners $least ladder ratio] $least [dict get $limits peak_ratio]]
    puts [format "greatest rise           %.1f ns at %s (rise_ns at most %s ns)" \
        [dict get $result corners $greatest rise] $greatest [dict get $limits rise_ns]]
    puts [format "longest settling delay  %.2f ns, stage %d" [dict get $result settles $longest] $longest]
    foreach miss [dict get $result misses] {
        puts $miss
    }
    puts "[llength [dict get $result misses]] misses"
}

# ==============================================================================
# Command line
# ==============================================================================

proc budget::load {values_path report_path nodes_path} {
    variable corners
    variable ron_row
    variable ron_unit
    variable cmim_row
    variable cmim_unit
    set values [read_values $values_path]
    set figures [dict create]
    foreach corner $corners {
        dict set figures $corner [dict create \
            ron [corner_figure $values $values_path $ron_row $corner $ron_unit] \
            cmim [corner_figure $values $values_path $cmim_row $corner $cmim_unit]]
    }
    set report [read_report $report_path]
    set caps [node_caps [read_nodes $nodes_path] $report $report_path]
    return [list $figures $caps]
}

proc budget::main {argv} {
    variable root
    set run [file join $root build signoff primitives]
    set options [list \
        [list values.arg [file join $run spec values.csv] "values.csv of the primitives run"] \
        [list report.arg [file join $run report.json] "report.json of the primitives run"] \
        [list nodes.arg [file join $root tests cases pump_nodes.csv] "node table"] \
        [list limits.arg [file join $root signoff pulse_pump.limits.toml] "limits of the pump"]]
    set usage "tclsh analysis/pump_budget.tcl \[options\]"
    set given $argv
    if {[catch {cmdline::getoptions argv $options $usage} params]} {
        puts stderr "pump_budget: unknown option or missing value in '[join $given]'\n$params"
        return 2
    }
    if {[llength $argv] > 0} {
        puts stderr "pump_budget: unexpected argument '[lindex $argv 0]'\n[cmdline::usage $options $usage]"
        return 2
    }
    if {[catch {
        lassign [load [dict get $params values] [dict get $params report] [dict get $params nodes]] figures caps
        set limits [read_limits [dict get $params limits]]
        set result [evaluate $figures $caps $limits]
    } message]} {
        puts stderr $message
        if {![file exists [dict get $params values]] || ![file exists [dict get $params report]]} {
            puts stderr "pump_budget: run 'signoff run signoff/primitives.toml' first, or name the inputs"
        }
        return 1
    }

    set stamp [clock format [file mtime [dict get $params values]] -format "%Y-%m-%d %H:%M"]
    puts [format "%-12s %s (written %s)" values [dict get $params values] $stamp]
    puts [format "%-12s %s" report [dict get $params report]]
    puts [format "%-12s %s" nodes [dict get $params nodes]]
    puts [format "%-12s %s" limits [dict get $params limits]]
    puts [format "%-12s MP1 %g um, MP2 %g um, load %g fF" sizes $::budget::mp1_um $::budget::mp2_um $::budget::load_ff]
    puts ""
    print_result $result $limits
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [budget::main $argv]
}
