# ------------------------------------------------------------------------------
# test_cmim_capacitance.tcl   MIM array capacitance against a hand calculation
# ------------------------------------------------------------------------------

# The hand figure is n (CJ w l + 2 CJSW (w + l)) with the kit's coefficients,
# read from the ngspice models: CJ = cap_carea of cap_typ in cornerCAP.lib
# (1.5e-15 F/um2), CJSW of the cmim_core model in capacitors_mod.lib
# (40e-18 F/um; w and l enter that model as numbers of um).
#
# The bench runs on the extracted netlist, which adds the plate parasitics:
# for cmim_array_w9p2_l9p2_r4_c4, 8.5 fF from TOP to BOT (TopMetal1 over the
# Metal5 in the 0.6 um gaps between the units) and 5.5 fF from TOP to the
# substrate, which the bench grounds with BOT: 14 fF, 0.7% of 2055 fF. The
# temperature coefficients do nothing at 27 C (TNOM) and the 55 mOhm of each
# unit nothing at 1 kHz. So the two must agree within 2%: that holds the
# parasitics with room, and still fails a lost or extra unit (1/16, 6%), a
# wrong corner (10%) or a side drawn 0.2 um short (4%), far inside a factor 2.
set cmim_tolerance 0.02

# Reads a .param of one .LIB section of a kit library.
proc kit_lib_param {path section name} {
    set text [read_file $path]
    if {![regexp -nocase "\\.lib\\s+$section\\s*\n(.*?)\\.endl" $text -> body]} {
        error "no section $section in $path"
    }
    if {![regexp -nocase -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $body -> value]
            || ![string is double -strict $value]} {
        error "no numeric .param $name in section $section of $path"
    }
    return $value
}

# Reads one parameter of a .model line of a kit library.
proc kit_model_param {path model name} {
    set text [read_file $path]
    if {![regexp -nocase -line "^\\.model\\s+$model\\s+\\S+\\s*\\((.*)\\)" $text -> body]} {
        error "no model $model in $path"
    }
    if {![regexp -nocase "(?:^|\\s)$name=(\\S+)" $body -> value]} {
        error "no $name in model $model of $path"
    }
    return $value
}

# Hand capacitance in fF of n units of w by l um.
proc cmim_hand_ff {carea cjsw w l n} {
    foreach value [list $carea $cjsw $w $l $n] {
        if {![string is double -strict $value] || $value <= 0} {
            error "cannot compute a capacitance from '$value'"
        }
    }
    return [expr {$n * ($carea * $w * $l + 2 * $cjsw * ($w + $l)) * 1e15}]
}

proc cmim_agree {bench hand} {
    global cmim_tolerance
    ratio_agree "bench fF against hand fF" $bench $hand [expr {1 - $cmim_tolerance}] [expr {1 + $cmim_tolerance}]
}

proc cmim_test {} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set carea [kit_lib_param [file join $models cornerCAP.lib] cap_typ cap_carea]
    set cjsw  [kit_model_param [file join $models capacitors_mod.lib] cmim_core CJSW]
    if {[catch {exec timeout 600 signoff sim signoff/primitives.toml cmim --corner tt 2>@1} sim]} {
        error "signoff sim failed: [string range $sim end-400 end]"
    }
    set bench [bench_figure $sim cmim c_w9p2_l9p2_r4_c4_ff]
    set hand [cmim_hand_ff $carea $cjsw 9.2 9.2 16]
    cmim_agree $bench $hand
    return [format "bench %.1f fF, hand %.1f fF (CJ %s F/um2, CJSW %s F/um), ratio %.4f" \
        $bench $hand $carea $cjsw [expr {$bench / $hand}]]
}

if {[catch {cmim_test} message]} {
    result cmim:bench_vs_hand 0 $message
} else {
    result cmim:bench_vs_hand 1
    puts "        $message"
}

# ==============================================================================
# The comparison itself
# ==============================================================================

result cmim:hand_value [expr {abs([cmim_hand_ff 1.5e-15 40e-18 9.2 9.2 16] - 2054.912) < 1e-6}] \
    "16 units of 9.2 um by 9.2 um are not 2054.912 fF"
result cmim:high_inside [expr {![catch {cmim_agree 1019.9 1000}]}] "1.99% high was refused"
result cmim:high_past [catch {cmim_agree 1020.1 1000}] "2.01% high was accepted"
result cmim:low_inside [expr {![catch {cmim_agree 980.1 1000}]}] "1.99% low was refused"
result cmim:low_past [catch {cmim_agree 979.9 1000}] "2.01% low was accepted"
result cmim:factor_two_high [catch {cmim_agree 2000 1000}] "a factor of 2 high was accepted"
result cmim:factor_two_low [catch {cmim_agree 500 1000}] "a factor of 2 low was accepted"
result cmim:garbled_value [catch {cmim_agree 2068.9fF 2054.9}] "a figure of '2068.9fF' was compared"
result cmim:garbled_nan [catch {cmim_agree nan 2054.9}] "a figure of nan was compared"
result cmim:missing_figure [catch {bench_figure "cmim tt: c_w2_l2_r1_c1_ff=6.6744" cmim c_w9p2_l9p2_r4_c4_ff}] \
    "a missing bench figure was read as a value"
result cmim:missing_coefficient [catch {cmim_hand_ff "" 40e-18 9.2 9.2 16}] \
    "a missing area coefficient gave a capacitance"
