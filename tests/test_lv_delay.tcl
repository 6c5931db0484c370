# ------------------------------------------------------------------------------
# test_lv_delay.tcl   lv delay cell against a flat deck of kit devices
# ------------------------------------------------------------------------------

# The bench runs on the schematic of lv_delay_n4_d2_l2_c1 and the flat deck
# on the same devices, so only the measurement differs, and both edges must
# agree within 10%. At tt the fall is 1.19 times the rise, so a swapped edge
# fails both comparisons, and so does a factor of 2. The wiring of the layout
# is left to signoff, which runs the bench on the extracted cells.
set lv_tolerance 0.10

proc lv_agree {what bench flat} {
    global lv_tolerance
    ratio_agree $what $bench $flat [expr {1 - $lv_tolerance}] [expr {1 + $lv_tolerance}]
}

# Fails when rise and fall lie so close that a swap would pass lv_agree.
proc lv_edges_apart {rise fall} {
    if {![catch {lv_agree "fall against rise" $fall $rise}]} {
        error "rise $rise ns and fall $fall ns lie within the tolerance, so a swapped edge would pass"
    }
}

proc lv_delay_test {} {
    global work
    if {[catch {exec timeout 600 signoff sim signoff/primitives.toml lv --corner tt --schematic 2>@1} sim]} {
        error "signoff sim failed: [string range $sim end-400 end]"
    }
    # signoff sim lists only the first 30 figures of each corner on its line
    set rise [bench_figure $sim lv delay_rise_n4_d2_l2_c1_ns]
    set fall [bench_figure $sim lv delay_fall_n4_d2_l2_c1_ns]

    set run [file join $work lv_delay_flat]
    file mkdir $run
    file copy -force tests/cases/lv_delay_flat.sp $run
    set flat [ngspice_in $run lv_delay_flat.sp]
    set flat_rise [op_figure $flat flat_rise_ns]
    set flat_fall [op_figure $flat flat_fall_ns]

    lv_edges_apart $flat_rise $flat_fall
    lv_agree "bench rise against flat rise" $rise $flat_rise
    lv_agree "bench fall against flat fall" $fall $flat_fall
    return [format "rise: bench %.3f ns, flat %.3f ns; fall: bench %.3f ns, flat %.3f ns" \
        $rise $flat_rise $fall $flat_fall]
}

if {[catch {lv_delay_test} message]} {
    result lv:bench_vs_flat 0 $message
} else {
    result lv:bench_vs_flat 1
    puts "        $message"
}

# ==============================================================================
# The comparison itself
# ==============================================================================

set lv_sim "lv tt: delay_rise_n4_d1_l0p5_c0_ns=0.8561, delay_fall_n4_d2_l2_c1_ns=10.7"
result lv:missing_figure [catch {bench_figure $lv_sim lv delay_rise_n4_d2_l2_c1_ns}] \
    "a missing bench figure was read as a value"
result lv:missing_flat [catch {op_figure "flat_rise_ns: nan" flat_rise_ns}] \
    "a garbled ngspice line was read as a value"
result lv:garbled_value [catch {lv_agree "rise" 8.96ns 8.99}] "a figure of '8.96ns' was compared"
result lv:garbled_nan [catch {lv_agree "rise" nan 8.99}] "a figure of nan was compared"
result lv:high_inside [expr {![catch {lv_agree "rise" 10.99 10}]}] "9.9% high was refused"
result lv:high_past [catch {lv_agree "rise" 11.01 10}] "10.1% high was accepted"
result lv:low_inside [expr {![catch {lv_agree "rise" 9.01 10}]}] "9.9% low was refused"
result lv:low_past [catch {lv_agree "rise" 8.99 10}] "10.1% low was accepted"
result lv:factor_two_high [catch {lv_agree "rise" 17.98 8.99}] "a factor of 2 high was accepted"
result lv:factor_two_low [catch {lv_agree "rise" 4.495 8.99}] "a factor of 2 low was accepted"

# tt figures of the flat deck, with the bench's edges exchanged
result lv:swapped_rise [catch {lv_agree "rise" 10.75 8.99}] "the fall delay passed as the rise"
result lv:swapped_fall [catch {lv_agree "fall" 8.99 10.75}] "the rise delay passed as the fall"
result lv:edges_apart [expr {![catch {lv_edges_apart 8.99 10.75}]}] "rise and fall 19.6% apart were taken as too close"
result lv:edges_close [catch {lv_edges_apart 8.99 9.8}] "rise and fall 9.0% apart were taken as told apart"
