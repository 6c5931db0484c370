# ------------------------------------------------------------------------------
# magic_params.tcl   parameter checks of pumpcells, run in Magic batch mode
# ------------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top magic pumpcells]
package require pumpcells

set outdir $env(TEST_OUT)
file mkdir $outdir

source [file join $top tests magic_harness.tcl]

# ==============================================================================
# Kit
# ==============================================================================

refused kit_nokit "*kit 'nokit' is not supported*" {pumpcells::use_kit nokit}
if {[catch {pumpcells::use_kit ihp-sg13g2} message]} {
    report kit_ihp 0 $message
} else {
    report kit_ihp 1 ""
}

# ==============================================================================
# hv_switch_pair
# ==============================================================================

refused pair_l_0p59 "*'l' = 0.59 um is shorter than the rated length 0.60 um*" \
    {pumpcells::hv_switch_pair {w 2.0 l 0.59 nf 1} $outdir}
drawn pair_l_0p60 hv_switch_pair {w 2.0 l 0.60 nf 1}
refused pair_missing_nf "*missing parameter 'nf'*" \
    {pumpcells::hv_switch_pair {w 2.0 l 0.6} $outdir}
refused pair_garbled_w "*'w' is not a number: '2.0x'*" \
    {pumpcells::hv_switch_pair {w 2.0x l 0.6 nf 1} $outdir}
refused pair_off_grid "*'w' = 2.003 um is off the 0.005 um grid*" \
    {pumpcells::hv_switch_pair {w 2.003 l 0.6 nf 1} $outdir}
refused pair_unknown_key "*unknown parameter 'gate'*" \
    {pumpcells::hv_switch_pair {w 2.0 l 0.6 nf 1 gate 1} $outdir}
refused pair_not_dict "*parameters are not a dict*" \
    {pumpcells::hv_switch_pair {w 2.0 l} $outdir}
refused pair_nf_fraction "*'nf' is not a whole number: '1.5'*" \
    {pumpcells::hv_switch_pair {w 2.0 l 0.6 nf 1.5} $outdir}
refused pair_nf_zero "*'nf' = 0 is below its least value 1*" \
    {pumpcells::hv_switch_pair {w 2.0 l 0.6 nf 0} $outdir}
refused pair_nf_21 "*'nf' = 21 is above its greatest value 20*" \
    {pumpcells::check_switch hv_switch_pair {w 40.0 l 0.6 nf 21}}
refused pair_w_above "*'w' = 100.005 is above its greatest value 100.0*" \
    {pumpcells::check_switch hv_switch_pair {w 100.005 l 0.6 nf 20}}
refused pair_l_above "*'l' = 10.005 is above its greatest value 10.0*" \
    {pumpcells::check_switch hv_switch_pair {w 2.0 l 10.005 nf 1}}
refused pair_tie_reach_20 "*farthest n+ diffusion lies 20.700 um from its tie*" \
    {pumpcells::check_switch hv_switch_pair {w 40.0 l 0.6 nf 20}}
accepted pair_tie_reach_19 {pumpcells::check_switch hv_switch_pair {w 38.0 l 0.6 nf 19}}
refused pair_finger_narrow "*finger width w/nf = 1.035 um is below 1.040 um*" \
    {pumpcells::hv_switch_pair {w 2.07 l 0.6 nf 2} $outdir}
drawn pair_finger_least hv_switch_pair {w 2.08 l 0.6 nf 2}
refused pair_finger_off_grid "*finger width w/nf = 5.0025 um is off the 0.005 um grid*" \
    {pumpcells::hv_switch_pair {w 10.005 l 0.6 nf 2} $outdir}

# ==============================================================================
# hv_pmos_welltied
# ==============================================================================

refused pmos_l_0p49 "*'l' = 0.49 um is shorter than the rated length 0.50 um*" \
    {pumpcells::hv_pmos_welltied {w 4.0 l 0.49 nf 1} $outdir}
drawn pmos_l_0p50 hv_pmos_welltied {w 4.0 l 0.50 nf 1}
refused pmos_missing_w "*missing parameter 'w'*" \
    {pumpcells::hv_pmos_welltied {l 0.5 nf 1} $outdir}
refused pmos_garbled_l "*'l' is not a number: 'half'*" \
    {pumpcells::hv_pmos_welltied {w 4.0 l half nf 1} $outdir}
refused pmos_off_grid "*'l' = 0.502 um is off the 0.005 um grid*" \
    {pumpcells::hv_pmos_welltied {w 4.0 l 0.502 nf 1} $outdir}
refused pmos_unknown_key "*unknown parameter 'ng'*" \
    {pumpcells::hv_pmos_welltied {w 4.0 l 0.5 nf 1 ng 2} $outdir}
refused pmos_w_above "*'w' = 200.005 is above its greatest value 200.0*" \
    {pumpcells::check_switch hv_pmos_welltied {w 200.005 l 0.5 nf 40}}
refused pmos_w_below "*'w' = 0.995 is below its least value 1.0*" \
    {pumpcells::check_switch hv_pmos_welltied {w 0.995 l 0.5 nf 1}}
accepted pmos_w_least {pumpcells::check_switch hv_pmos_welltied {w 1.04 l 0.5 nf 1}}
refused pmos_l_above "*'l' = 10.005 is above its greatest value 10.0*" \
    {pumpcells::check_switch hv_pmos_welltied {w 4.0 l 10.005 nf 1}}
refused pmos_tie_reach_22 "*farthest p+ diffusion lies 20.460 um from its tie*" \
    {pumpcells::check_switch hv_pmos_welltied {w 44.0 l 0.5 nf 22}}
accepted pmos_tie_reach_21 {pumpcells::check_switch hv_pmos_welltied {w 42.0 l 0.5 nf 21}}
refused pmos_finger_narrow "*finger width w/nf = 1.035 um is below 1.040 um*" \
    {pumpcells::check_switch hv_pmos_welltied {w 4.14 l 0.5 nf 4}}
accepted pmos_finger_least {pumpcells::check_switch hv_pmos_welltied {w 4.16 l 0.5 nf 4}}
refused pmos_nf_41 "*'nf' = 41 is above its greatest value 40*" \
    {pumpcells::check_switch hv_pmos_welltied {w 100.0 l 0.5 nf 41}}

# ==============================================================================
# A cell drawn again into another folder and back
# ==============================================================================

foreach {step folder} {1 again_a 2 again_b 3 again_a} {
    set path [file join $outdir $folder hv_pmos_welltied_w4_l0p5_f1.mag]
    file mkdir [file dirname $path]
    file delete $path
    if {[catch {pumpcells::hv_pmos_welltied {w 4.0 l 0.5 nf 1} [file dirname $path]} message]} {
        report save_again_$step 0 $message
    } else {
        report save_again_$step [file exists $path] "no file $path"
    }
}

# ==============================================================================
# Cell names carry the size
# ==============================================================================

set name [pumpcells::cell_name hv_pmos_welltied {w 100.0 l 0.5 nf 10}]
report name_pmos [expr {$name eq "hv_pmos_welltied_w100_l0p5_f10"}] "got $name"
set name [pumpcells::cell_name hv_switch_pair {w 2.5 l 0.65 nf 1}]
report name_pair [expr {$name eq "hv_switch_pair_w2p5_l0p65_f1"}] "got $name"

puts "done magic_params"
quit -noprompt
