# ------------------------------------------------------------------------------
# test_switch_ron.tcl   switch on-resistance against a bare device
# ------------------------------------------------------------------------------

# Both figures must agree within 5%, far inside a factor of 2.
proc ron_agree {bench single} {
    ratio_agree "bench ohm against operating point ohm" $bench $single [expr {1 / 1.05}] 1.05
}

proc ron_test {} {
    global work
    if {[catch {exec timeout 600 signoff sim signoff/primitives.toml switch --corner tt 2>@1} sim]} {
        error "signoff sim failed: [string range $sim end-400 end]"
    }
    set bench [bench_figure $sim switch ron_mp_w4_ohm]

    set run [file join $work ron_op]
    file mkdir $run
    file copy -force tests/cases/ron_op.sp $run
    set op [ngspice_in $run ron_op.sp]
    set single [op_figure $op ron_op_ohm]
    ron_agree $bench $single
    return [format "bench %.1f ohm, operating point %.1f ohm" $bench $single]
}

if {[catch {ron_test} message]} {
    result ron:bench_vs_op 0 $message
} else {
    result ron:bench_vs_op 1
    puts "        $message"
}

# ==============================================================================
# The comparison itself refuses what it cannot read
# ==============================================================================

set garbled "switch tt: ron_mp_w30_ohm=2573"
result ron:missing_figure [catch {bench_figure $garbled switch ron_mp_w4_ohm}] \
    "a missing bench figure was read as a value"
result ron:missing_op [catch {op_figure "ron_op_ohm: nan" ron_op_ohm}] \
    "a garbled ngspice line was read as a value"
result ron:garbled_value [catch {ron_agree 18751 nan}] "a figure of nan was compared"
result ron:high_inside [expr {![catch {ron_agree 1049 1000}]}] "4.9% high was refused"
result ron:high_past [catch {ron_agree 1051 1000}] "5.1% high was accepted"
result ron:low_inside [expr {![catch {ron_agree 1000 1049}]}] "4.7% low was refused"
result ron:low_past [catch {ron_agree 1000 1051}] "4.9% low past 1/1.05 was accepted"
result ron:factor_two [catch {ron_agree 2000 1000}] "a factor of 2 was accepted"

