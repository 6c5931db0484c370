# ------------------------------------------------------------------------------
# test_pump_budget.tcl   hand analysis of the pump against hand and ngspice
# ------------------------------------------------------------------------------

source [file join $top analysis pump_budget.tcl]

set budget_work [file join $work pump_budget]
file mkdir $budget_work
set budget_values tests/cases/pump_values.csv
set budget_report tests/cases/pump_report.json
set budget_limits signoff/pulse_pump.limits.toml

# Runs the analysis as make budget does; returns the exit code and output.
proc budget_cli {args} {
    return [script_run analysis/pump_budget.tcl {*}$args]
}

proc budget_uniform {a o} {
    set caps [dict create]
    for {set k 1} {$k <= 5} {incr k} {
        dict set caps A$k $a
        dict set caps O$k $o
    }
    return $caps
}

proc budget_close {what value hand tolerance} {
    if {![string is double -strict $value] || abs($value - $hand) > $tolerance * abs($hand)} {
        error "$what: $value against $hand by hand"
    }
}

# ==============================================================================
# Hand calculations
# ==============================================================================

# tau of stage 3 at tt with 100 fF on every node. R_Sw = R_VDD =
# 77195.547082 ohm*um / 60 um = 1286.5925 ohm. Model (1) with N - k + 1 = 3:
#   (2 + 3 + 4) R C_par + 3 R C_L = 1286.5925 * (900 + 300) fF = 1.543911 ns
# The step charges O_3, O_4, O_5, A_4 and A_5, so C_down = 500 + 100 fF and
#   second figure = 1.543911 + 1286.5925 * 600 fF = 2.315866 ns
proc budget_hand_tau {} {
    set r [expr {77195.547082 / 60}]
    set taus [budget::time_constants $r $r [budget_uniform 100.0 100.0]]
    budget_close "model (1), stage 3" [dict get $taus 3 elmore] 1.543911 1e-5
    budget_close "second figure, stage 3" [dict get $taus 3 second] 2.315866 1e-5
    return [format "stage 3: %.6f ns, %.6f ns" [dict get $taus 3 elmore] [dict get $taus 3 second]]
}

# Peak with C_k = 2000 fF and 50 fF on every A and O node, so 100 fF on each
# joined node and 200 fF on the top one. Seen from below each C, from the top:
#   node 5: 200            t5 = 2000 / 2200      = 0.909091
#   node 4: 100 + 181.818  t4 = 2000 / 2281.818  = 0.876494
#   node 3: 100 + 247.012  t3 = 2000 / 2347.012  = 0.852147
#   node 2: 100 + 295.705  t2 = 2000 / 2395.705  = 0.834827
# VOUT / VDD = 1 + t5 (1 + t4 (1 + t3 (1 + t2))) = 3.95175
proc budget_hand_peak {} {
    set ladder [budget::ladder 2000.0 [budget_uniform 50.0 50.0]]
    budget_close "peak ratio" [dict get $ladder ratio] 3.95175 2e-6
    return [format "VOUT/VDD %.5f" [dict get $ladder ratio]]
}

# Architecture, section 4.2: 2 pF and 45 fF per node give 1.2, 2.2, 3.1, 3.9
# and 4.8 V at VDD 1.2 V.
proc budget_architecture_point {} {
    set ladder [budget::ladder 2000.0 [budget_uniform 45.0 45.0]]
    set volts {}
    foreach j {1 2 3 4 5} {
        lappend volts [format %.1f [expr {1.2 * [dict get $ladder outputs $j]}]]
    }
    if {$volts ne {1.2 2.2 3.1 3.9 4.8}} {
        error "stage outputs $volts V"
    }
    return "O_1 to O_5: $volts V"
}

# Slots of 1 + settle + 1 ns for stages 5 to 2 and 1 + 2.3 tau_1 for stage 1:
#   (2 + 2) + (2 + 4) + (2 + 6) + (2 + 8) + 1 + 2.3 * 10 = 52 ns
proc budget_hand_rise {} {
    budget_close "rise" [budget::rise {5 2.0 4 4.0 3 6.0 2 8.0} 10.0] 52.0 1e-12
    return "52 ns"
}

foreach {name check} {
    hand_tau          budget_hand_tau
    hand_peak         budget_hand_peak
    architecture_4_2  budget_architecture_point
    hand_rise         budget_hand_rise
} {
    if {[catch {$check} message]} {
        result pump_budget:$name 0 $message
    } else {
        result pump_budget:$name 1
        puts "        $message"
    }
}

# ==============================================================================
# Limits of the specification
# ==============================================================================

set budget_bounds [budget::read_limits $budget_limits]
result pump_budget:limits_read [expr {[dict get $budget_bounds peak_ratio] == 3.0 && [dict get $budget_bounds rise_ns] == 100}] \
    "limits read as $budget_bounds"

foreach {name ratio rise expected} {
    peak_past    2.999 50.0    1
    peak_inside  3.001 50.0    0
    peak_equal   3.0   50.0    0
    rise_past    4.0   100.01  1
    rise_inside  4.0   99.99   0
    rise_equal   4.0   100.0   0
    both_past    2.999 100.01  2
} {
    set found [budget::judge tt $ratio $rise $budget_bounds]
    result pump_budget:judge_$name [expr {[llength $found] == $expected}] \
        "peak $ratio, rise $rise ns gave [llength $found] misses: $found"
}

# The same through the whole evaluation: every corner on the tt figures, the
# node capacitance found by bisection for a peak of exactly 3.0, then 0.2 fF
# either side; the resistance scaled for a rise of 100 ns, then 0.05 ns
# either side. The rise is 9 ns of fixed slots plus terms in proportion to R.
proc budget_evaluate {figures caps limits} {
    set result [budget::evaluate $figures $caps $limits]
    set peak [dict get $result corners tt ladder ratio]
    set rise [dict get $result corners tt rise]
    return [list [dict get $result misses] $peak $rise]
}

proc budget_corner_figures {ron cmim} {
    set figures [dict create]
    foreach corner $::budget::corners {
        dict set figures $corner [dict create ron $ron cmim $cmim]
    }
    return $figures
}

proc budget_limit_cases {limits} {
    set cmim 2068.91683
    set low 50.0
    set high 400.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[dict get [budget::ladder $cmim [budget_uniform $middle $middle]] ratio] > 3.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set figures [budget_corner_figures 1000.0 $cmim]
    set report {}
    foreach {name node expect} [list \
            peak_just_under [expr {$low + 0.2}] 5 \
            peak_just_over  [expr {$low - 0.2}] 0] {
        lassign [budget_evaluate $figures [budget_uniform $node $node] $limits] misses peak
        set peaks [lsearch -all -inline $misses "*peak_ratio*"]
        if {[llength $peaks] != $expect || [llength $misses] != $expect} {
            error "$name: peak [format %.5f $peak] gave misses $misses"
        }
        lappend report "$name [format %.5f $peak]"
    }

    set caps [budget_uniform 130.0 110.0]
    lassign [budget_evaluate [budget_corner_figures 100000.0 $cmim] $caps $limits] - - base
    set scale [expr {(100.0 - 9.0) / ($base - 9.0)}]
    foreach {name target expect} {rise_just_over 100.05 5 rise_just_under 99.95 0} {
        set ron [expr {100000.0 * $scale * ($target - 9.0) / 91.0}]
        lassign [budget_evaluate [budget_corner_figures $ron $cmim] $caps $limits] misses peak rise
        set rises [lsearch -all -inline $misses "*rise_ns*"]
        if {abs($rise - $target) > 1e-6 || [llength $rises] != $expect || [llength $misses] != $expect} {
            error "$name: rise $rise ns gave misses $misses"
        }
        lappend report "$name [format %.3f $rise] ns"
    }
    return [join $report {, }]
}

if {[catch {budget_limit_cases $budget_bounds} message]} {
    result pump_budget:limit_cases 0 $message
} else {
    result pump_budget:limit_cases 1
    puts "        $message"
}

# ==============================================================================
# Worst stage and worst corner, in both orders
# ==============================================================================

# The longest settling delay over stages 5 to 2, in both orders. With one R
# for every stage, stage 2 needs the longest with any node capacitance, which
# the last case shows through the whole evaluation.
result pump_budget:longest_first [expr {[budget::extreme {5 24.3 4 16.4 3 9.6 2 3.6} max] == 5}] \
    "the longest of 24.3, 16.4, 9.6 and 3.6 ns was not stage 5"
result pump_budget:longest_last  [expr {[budget::extreme {5 3.6 4 9.6 3 16.4 2 24.3} max] == 2}] \
    "the longest of 3.6, 9.6, 16.4 and 24.3 ns was not stage 2"
result pump_budget:least_first [expr {[budget::extreme {tt 2.9 fs 3.4} min] eq "tt"}] "the lesser of 2.9 and 3.4 was not picked"
result pump_budget:least_last  [expr {[budget::extreme {tt 3.4 fs 2.9} min] eq "fs"}] "the lesser of 3.4 and 2.9 was not picked"
result pump_budget:extreme_empty [catch {budget::extreme {} max}] "an empty set gave a pick"

proc budget_longest {o5} {
    set caps [budget_uniform 100.0 100.0]
    dict set caps O5 $o5
    set result [budget::evaluate [budget_corner_figures 100000.0 2000.0] $caps {peak_ratio 3.0 rise_ns 100}]
    return [dict get $result longest]
}
result pump_budget:longest_heavy_o5 [expr {[budget_longest 10000.0] == 2}] "10 pF on O_5 did not leave stage 2 the longest"

# The least peak and the greatest rise, with the corners' figures swapped.
proc budget_worst_corners {order} {
    set figures [budget_corner_figures 100000.0 2000.0]
    lassign $order weak strong
    dict set figures $weak [dict create ron 200000.0 cmim 1800.0]
    dict set figures $strong [dict create ron 50000.0 cmim 2300.0]
    set result [budget::evaluate $figures [budget_uniform 100.0 100.0] {peak_ratio 3.0 rise_ns 100}]
    return [list [dict get $result least_peak] [dict get $result greatest_rise]]
}
set budget_picked [budget_worst_corners {ss_cold ff_hot}]
result pump_budget:worst_corner_ss [expr {$budget_picked eq {ss_cold ss_cold}}] "picked $budget_picked, not ss_cold twice"
set budget_picked [budget_worst_corners {ff_hot ss_cold}]
result pump_budget:worst_corner_ff [expr {$budget_picked eq {ff_hot ff_hot}}] "picked $budget_picked, not ff_hot twice"

# ==============================================================================
# Inputs that must fail
# ==============================================================================

set missing_run [file join $budget_work no_run]
foreach {name options pattern} [list \
    values_missing   [list -values tests/cases/pump_values_absent.csv -report $budget_report] \
        "*cannot read values file tests/cases/pump_values_absent.csv: no such file*" \
    run_missing      [list -values $missing_run/spec/values.csv -report $missing_run/report.json] \
        "*cannot read values file*run 'signoff run signoff/primitives.toml' first*" \
    values_garbled   [list -values tests/cases/pump_values_garbled.csv -report $budget_report] \
        "*pump_values_garbled.csv line 9: cannot parse 'mp_ron_w30,sf,63299.17x8294,ohm\\*um,layout'*" \
    corner_missing   [list -values tests/cases/pump_values_no_corner.csv -report $budget_report] \
        "*pump_values_no_corner.csv has no row mp_ron_w30 at corner ss_cold*" \
    row_missing      [list -values tests/cases/pump_values_no_row.csv -report $budget_report] \
        "*pump_values_no_row.csv has no row cmim_c_w9p2_r4_c4*" \
    nodes_garbled    [list -values $budget_values -report $budget_report -nodes tests/cases/pump_nodes_garbled.csv] \
        "*pump_nodes_garbled.csv line 9: cannot parse '2,O,15.69,25.89,57.0,,*" \
    node_missing     [list -values $budget_values -report $budget_report -nodes tests/cases/pump_nodes_no_node.csv] \
        "*pump_nodes_no_node.csv has no line for node O5*" \
    wiring_missing   [list -values $budget_values -report tests/cases/pump_report_no_wiring.json] \
        "*pump_report_no_wiring.json has no figure hv_pmos_welltied_w30_l0p5_f3.wiring_fF*" \
    report_garbled   [list -values $budget_values -report tests/cases/pump_values.csv] \
        "*cannot parse report tests/cases/pump_values.csv as JSON*" \
    limits_no_row    [list -values $budget_values -report $budget_report -limits tests/cases/pump_limits_no_rise.toml] \
        "*pump_limits_no_rise.toml has no \\\[\\\[spec\\\]\\\] row rise_ns*" \
    limits_missing   [list -values $budget_values -report $budget_report -limits tests/cases/absent.toml] \
        "*cannot read limits file tests/cases/absent.toml: no such file*" \
] {
    lassign [budget_cli {*}$options] code output
    result pump_budget:fail_$name [expr {$code == 1 && [string match $pattern $output]}] \
        "exit $code, output: [string range $output 0 300]"
}

lassign [budget_cli -values $budget_values -report $budget_report -corner tt] code output
result pump_budget:fail_option [expr {$code == 2 && [string match "*unknown option or missing value in '-values * -corner tt'*" $output]}] \
    "an unknown option gave exit $code: [string range $output 0 200]"

# ==============================================================================
# The analysis on the design's node table
# ==============================================================================

# The miss count of the summary equals the miss lines above it.
proc budget_design_run {} {
    global budget_values budget_report
    lassign [budget_cli -values $budget_values -report $budget_report] code output
    set lines [regexp -all -line {^miss  } $output]
    set corners [regexp -all -line {^corner (tt|ss_cold|ff_hot|sf|fs)$} $output]
    if {$code != 0 || ![regexp -line {^([0-9]+) misses$} $output -> count] || $count != $lines || $corners != 5} {
        error "exit $code, $corners corner tables, $lines miss lines: [string range $output end-300 end]"
    }
    set summary {}
    foreach line [split $output \n] {
        if {[regexp {^(least peak|greatest rise|longest|miss)} $line]} {
            lappend summary "        $line"
        }
    }
    return [join $summary \n]
}

if {[catch {budget_design_run} message]} {
    result pump_budget:design_run 0 $message
} else {
    result pump_budget:design_run 1
    puts $message
}

# ==============================================================================
# Node tables against the parts in ngspice
# ==============================================================================

# Every measured term within 1%; the tables round to 0.01 fF.
proc budget_nodes_test {} {
    global budget_work
    set run [file join $budget_work node_caps]
    file mkdir $run
    file copy -force tests/cases/pump_node_caps.sp \
        netlist/hv_pmos_welltied_w30_l0p5_f3.spice netlist/hv_switch_pair_w5_l0p6_f1.spice $run
    file copy -force netlist/wells/hv_pmos_welltied_w30_l0p5_f3.spice [file join $run hv_pmos_welltied_w30_l0p5_f3_wells.spice]
    file copy -force netlist/wells/hv_switch_pair_w5_l0p6_f1.spice [file join $run hv_switch_pair_w5_l0p6_f1_wells.spice]
    set output [ngspice_in $run pump_node_caps.sp]
    foreach name {well_w30_ff mp1_off_a_ff mp1_off_b_ff mp2_off_o_ff mp2_on_o_ff mp2_on_a_ff sgnd_top_ff} {
        set $name [op_figure $output $name]
    }

    set expected [dict create \
        design {A {junction 0 well 0} O {junction 0}} \
        bench  {A {junction 0 channel 0 well 0} O {junction 0 channel 0}}]
    dict set expected design A junction $mp1_off_a_ff
    dict set expected design A well [expr {4 * $well_w30_ff}]
    dict set expected design O junction [expr {$mp2_off_o_ff + $sgnd_top_ff}]
    dict set expected bench A junction $mp1_off_b_ff
    dict set expected bench A channel $mp2_on_a_ff
    dict set expected bench A well [expr {4 * $well_w30_ff}]
    dict set expected bench O junction $mp2_off_o_ff
    dict set expected bench O channel [expr {$mp2_on_o_ff - $mp2_off_o_ff}]

    foreach {table path} {design tests/cases/pump_nodes.csv bench tests/cases/pump_nodes_bench.csv} {
        foreach line [split [read_file $path] \n] {
            if {![regexp {^([1-5]),(A|O),([^,]*),([^,]*),([^,]*),([^,]*),} $line -> stage node plate junction channel well]} {
                continue
            }
            dict for {term value} [dict get $expected $table $node] {
                ratio_agree "$path $node$stage $term" [set $term] $value 0.99 1.01
            }
        }
    }
    return [format "well %.2f fF, MP1 off %.2f fF (gate source %.2f), MP2 off O %.2f fF, MP2 on O %.2f fF, A %.2f fF, gate %.1f fF (%.2f fF/um), S_GND TOP %.2f fF" \
        $well_w30_ff $mp1_off_a_ff $mp1_off_b_ff $mp2_off_o_ff $mp2_on_o_ff $mp2_on_a_ff \
        [op_figure $output mp2_gate_ff] [expr {[op_figure $output mp2_gate_ff] / 60}] $sgnd_top_ff]
}

if {[catch {budget_nodes_test} message]} {
    result pump_budget:node_terms 0 $message
} else {
    result pump_budget:node_terms 1
    puts "        $message"
}

# ==============================================================================
# Stage time constants against step simulations of the chain at tt
# ==============================================================================

# Each figure must lie within 1/1.3 to 1.3 of the simulated 63% time. A factor
# of 2 in R moves a figure by 2, and doubling the node capacitance by 1.5 or
# more (the load stays); pump_budget:step_tolerance proves both leave the band
# at every stage.
set step_low  [expr {1 / 1.3}]
set step_high 1.3

proc budget_bench_taus {nodes {r_scale 1.0} {c_scale 1.0} {corner tt}} {
    global budget_values budget_report
    lassign [budget::load $budget_values $budget_report $nodes] figures caps
    set ron [expr {$r_scale * [dict get $figures $corner ron]}]
    set r [expr {$ron / $::budget::mp2_um}]
    set scaled [dict map {name value} $caps {expr {$c_scale * $value}}]
    return [list [budget::time_constants $r [expr {$ron / $::budget::mp1_um}] $scaled] $figures $caps]
}

proc budget_step_run {deck} {
    global budget_work
    set run [file join $budget_work [file rootname $deck]]
    file mkdir $run
    file copy -force tests/cases/$deck netlist/hv_pmos_welltied_w30_l0p5_f3.spice \
        netlist/cmim_array_w9p2_l9p2_r4_c4.spice $run
    file copy -force netlist/wells/hv_pmos_welltied_w30_l0p5_f3.spice [file join $run hv_pmos_welltied_w30_l0p5_f3_wells.spice]
    return $run
}

proc budget_ngspice {run deck} {
    set output [ngspice_in $run $deck]
    set taus [dict create]
    foreach k {5 4 3 2 1} {
        set value [op_figure $output tau63_stage$k]
        if {![string is double -strict $value] || $value <= 0} {
            error "$deck gave tau63_stage$k = $value"
        }
        dict set taus $k $value
    }
    return [list $taus $output]
}

proc budget_step_test {} {
    global step_low step_high
    set run [budget_step_run pump_step.sp]
    lassign [budget_ngspice $run pump_step.sp] simulated output
    lassign [budget_bench_taus tests/cases/pump_nodes_bench.csv] taus figures caps
    set ladder [budget::ladder [dict get $figures tt cmim] $caps]

    puts "        stage  63% sim  model (1)  sim/(1)  second  sim/second  step sim  step est"
    foreach k {5 4 3 2 1} {
        set sim [dict get $simulated $k]
        set elmore [dict get $taus $k elmore]
        set second [dict get $taus $k second]
        puts [format "        %-5d %8.3f %10.3f %8.2f %7.3f %11.2f %9.3f %9.3f" $k $sim $elmore \
            [expr {$sim / $elmore}] $second [expr {$sim / $second}] \
            [op_figure $output step_stage$k] [dict get $ladder gains $k 5]]
        foreach {name label figure} [list second "the second figure" $second elmore "model (1)" $elmore] {
            if {[catch {ratio_agree "simulated ns against $label" $sim $figure $step_low $step_high} message]} {
                result pump_budget:step_${name}_stage$k 0 $message
            } else {
                result pump_budget:step_${name}_stage$k 1
            }
        }
    }
    puts [format "        peak: simulated %.3f, estimated %.3f" [op_figure $output peak_ratio] [dict get $ladder ratio]]
}

if {[catch {budget_step_test} message]} {
    result pump_budget:step_bench 0 $message
}

# The same bench at ss_cold, with the tt node table. The figures are printed
# for the datasheet and judged by no band; the run must give all five.
proc budget_step_ss_cold {} {
    set run [budget_step_run pump_step.sp]
    set deck pump_step_ss_cold.sp
    set text [string map {
        "mos_tt" "mos_ss" "cap_typ" "cap_wcs" "dio_tt" "dio_ss" ".temp 27" ".temp -40"
    } [read_file tests/cases/pump_step.sp]]
    if {[regexp {_tt|cap_typ|temp 27} $text]} {
        error "the ss_cold copy of pump_step.sp still names a tt setting"
    }
    set fd [open [file join $run $deck] w]
    puts -nonewline $fd $text
    close $fd
    lassign [budget_ngspice $run $deck] simulated output
    set taus [lindex [budget_bench_taus tests/cases/pump_nodes_bench.csv 1.0 1.0 ss_cold] 0]

    puts "        ss_cold  63% sim  model (1)  sim/(1)  second  sim/second"
    foreach k {5 4 3 2 1} {
        set sim [dict get $simulated $k]
        set elmore [dict get $taus $k elmore]
        set second [dict get $taus $k second]
        puts [format "        %-8d %8.3f %10.3f %8.2f %7.3f %11.2f" $k $sim $elmore \
            [expr {$sim / $elmore}] $second [expr {$sim / $second}]]
    }
    puts [format "        peak: simulated %.3f" [op_figure $output peak_ratio]]
}

if {[catch {budget_step_ss_cold} message]} {
    result pump_budget:step_bench_ss_cold 0 $message
} else {
    result pump_budget:step_bench_ss_cold 1
}

# The same chain with resistors for the switches and the table's capacitance
# as plain capacitors, written from the figures that the analysis reads.
proc budget_linear_test {} {
    global step_low step_high
    set run [budget_step_run pump_step_linear.sp]
    lassign [budget_bench_taus tests/cases/pump_nodes_bench.csv] taus figures caps
    set fd [open [file join $run linear_values.spice] w]
    puts $fd [format ".param r=%.6g ck=%.6gf ca=%.6gf co=%.6gf" \
        [expr {[dict get $figures tt ron] / $::budget::mp2_um}] [dict get $figures tt cmim] \
        [dict get $caps A1] [dict get $caps O1]]
    close $fd
    lassign [budget_ngspice $run pump_step_linear.sp] simulated output

    puts "        stage  63% sim  model (1)  sim/(1)  second  sim/second"
    foreach k {5 4 3 2 1} {
        set sim [dict get $simulated $k]
        set elmore [dict get $taus $k elmore]
        set second [dict get $taus $k second]
        puts [format "        %-5d %8.3f %10.3f %8.2f %7.3f %11.2f" $k $sim $elmore \
            [expr {$sim / $elmore}] $second [expr {$sim / $second}]]
        if {[catch {ratio_agree "linear chain ns against model (1)" $sim $elmore $step_low $step_high} message]} {
            result pump_budget:linear_elmore_stage$k 0 $message
        } else {
            result pump_budget:linear_elmore_stage$k 1
        }
    }
}

if {[catch {budget_linear_test} message]} {
    result pump_budget:linear_bench 0 $message
}

# Doubling R or the node capacitance leaves the band at every stage.
proc budget_tolerance_test {} {
    global step_low step_high
    set nodes tests/cases/pump_nodes_bench.csv
    set nominal [lindex [budget_bench_taus $nodes] 0]
    set double_r [lindex [budget_bench_taus $nodes 2.0] 0]
    set double_c [lindex [budget_bench_taus $nodes 1.0 2.0] 0]
    set least 1e9
    foreach k {5 4 3 2 1} {
        foreach figure {elmore second} {
            foreach {what changed} [list R $double_r C $double_c] {
                set move [expr {[dict get $changed $k $figure] / [dict get $nominal $k $figure]}]
                if {$move < $step_high * 1.0001 && $move > $step_low} {
                    error "2 $what moves $figure of stage $k by only [format %.3f $move]"
                }
                set least [expr {min($least, $move)}]
            }
        }
    }
    return [format "the least move over stages, figures and doubled R or C is %.3f" $least]
}

if {[catch {budget_tolerance_test} message]} {
    result pump_budget:step_tolerance 0 $message
} else {
    result pump_budget:step_tolerance 1
    puts "        $message"
}
