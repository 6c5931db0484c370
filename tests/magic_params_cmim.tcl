# ------------------------------------------------------------------------------
# magic_params_cmim.tcl   parameter checks of cmim_array, run in Magic batch mode
# ------------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top magic pumpcells]
package require pumpcells

set outdir $env(TEST_OUT)
file mkdir $outdir
pumpcells::use_kit ihp-sg13g2

source [file join $top tests magic_harness.tcl]

# The paint layers of a saved .mag file.
proc mag_layers {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    set layers {}
    foreach {-> layer} [regexp -all -inline -line {^<< (\S+) >>$} $text] {
        if {$layer ni {checkpaint labels properties end}} {
            lappend layers $layer
        }
    }
    return [lsort -unique $layers]
}

# ==============================================================================
# Keys
# ==============================================================================

refused cmim_missing_cols "*missing parameter 'cols'*" \
    {pumpcells::cmim_array {w 9.2 l 9.2 rows 4} $outdir}
refused cmim_missing_w "*missing parameter 'w'*" \
    {pumpcells::cmim_array {l 9.2 rows 4 cols 4} $outdir}
refused cmim_unknown_guard "*unknown parameter 'guard'*" \
    {pumpcells::cmim_array {w 9.2 l 9.2 rows 4 cols 4 guard 1} $outdir}
refused cmim_unknown_nx "*unknown parameter 'nx' (known: w, l, rows, cols)*" \
    {pumpcells::cmim_array_name {w 9.2 l 9.2 rows 4 cols 4 nx 2}}
refused cmim_not_dict "*parameters are not a dict*" \
    {pumpcells::cmim_array {w 9.2 l 9.2 rows} $outdir}
refused cmim_garbled_w "*'w' is not a number: '9.2um'*" \
    {pumpcells::cmim_array {w 9.2um l 9.2 rows 4 cols 4} $outdir}
refused cmim_garbled_rows "*'rows' is not a whole number: 'four'*" \
    {pumpcells::cmim_array {w 9.2 l 9.2 rows four cols 4} $outdir}

# ==============================================================================
# Sides
# ==============================================================================

refused cmim_w_off_grid "*'w' = 9.203 um is off the 0.005 um grid*" \
    {pumpcells::cmim_array {w 9.203 l 9.2 rows 1 cols 1} $outdir}
refused cmim_l_off_grid "*'l' = 4.001 um is off the 0.005 um grid*" \
    {pumpcells::cmim_array {w 4.0 l 4.001 rows 1 cols 1} $outdir}
refused cmim_w_half_step "*'w' = 9.205 um is not a multiple of 0.01 um*would draw it 9.210 um*" \
    {pumpcells::cmim_array {w 9.205 l 9.2 rows 1 cols 1} $outdir}
refused cmim_l_half_step "*'l' = 2.005 um is not a multiple of 0.01 um*would draw it 2.010 um*" \
    {pumpcells::cmim_array_name {w 9.2 l 2.005 rows 1 cols 1}}
refused cmim_w_below "*'w' = 1.99 is below its least value 2.0*" \
    {pumpcells::cmim_array {w 1.99 l 9.2 rows 1 cols 1} $outdir}
refused cmim_l_below "*'l' = 1.995 is below its least value 2.0*" \
    {pumpcells::cmim_array_name {w 9.2 l 1.995 rows 1 cols 1}}
refused cmim_w_above "*'w' = 30.01 is above its greatest value 30.0*" \
    {pumpcells::cmim_array {w 30.01 l 9.2 rows 1 cols 1} $outdir}
refused cmim_l_above "*'l' = 30.005 is above its greatest value 30.0*" \
    {pumpcells::cmim_array_name {w 9.2 l 30.005 rows 1 cols 1}}
drawn cmim_side_2um cmim_array {w 2.0 l 2.0 rows 1 cols 1}
drawn cmim_side_30um cmim_array {w 30.0 l 30.0 rows 1 cols 1}
accepted cmim_side_2p01 {pumpcells::cmim_array_name {w 2.01 l 2.01 rows 1 cols 1}}
accepted cmim_side_29p99 {pumpcells::cmim_array_name {w 29.99 l 29.99 rows 1 cols 1}}

# ==============================================================================
# Rows and columns
# ==============================================================================

refused cmim_rows_zero "*'rows' = 0 is below its least value 1*" \
    {pumpcells::cmim_array {w 9.2 l 9.2 rows 0 cols 4} $outdir}
refused cmim_cols_zero "*'cols' = 0 is below its least value 1*" \
    {pumpcells::cmim_array {w 9.2 l 9.2 rows 4 cols 0} $outdir}
refused cmim_rows_fraction "*'rows' is not a whole number: '1.5'*" \
    {pumpcells::cmim_array {w 9.2 l 9.2 rows 1.5 cols 4} $outdir}
refused cmim_cols_fraction "*'cols' is not a whole number: '2.0'*" \
    {pumpcells::cmim_array {w 9.2 l 9.2 rows 4 cols 2.0} $outdir}
refused cmim_rows_17 "*'rows' = 17 is above its greatest value 16*" \
    {pumpcells::cmim_array_name {w 9.2 l 9.2 rows 17 cols 1}}
accepted cmim_rows_16 {pumpcells::cmim_array_name {w 9.2 l 9.2 rows 16 cols 16}}
drawn cmim_rows_2_cols_3 cmim_array {w 12.0 l 8.0 rows 2 cols 3}

# ==============================================================================
# Over active circuitry: Metal5, MIM and TopMetal1 only, no pblock
# ==============================================================================

set cell cmim_array_w12_l8_r2_c3
set layers [lsort -unique [concat \
    [mag_layers [file join $outdir $cell.mag]] \
    [mag_layers [file join $outdir ${cell}_unit.mag]]]]
report cmim_layers [expr {$layers eq {metal5 metal6 mimcap mimcapcontact}}] \
    "painted layers: $layers"

# ==============================================================================
# Cell name and schematic
# ==============================================================================

set name [pumpcells::cell_name cmim_array {w 9.2 l 9.2 rows 4 cols 4}]
report name_cmim [expr {$name eq "cmim_array_w9p2_l9p2_r4_c4"}] "got $name"
set name [pumpcells::cell_name cmim_array {w 12.0 l 8.0 rows 2 cols 3}]
report name_cmim_rect [expr {$name eq "cmim_array_w12_l8_r2_c3"}] "got $name"

set schematic [pumpcells::netlist cmim_array {w 12.0 l 8.0 rows 2 cols 3}]
set lines [split [dict get $schematic body] \n]
report netlist_cmim_units [expr {[llength $lines] == 6 && [dict get $schematic ports] eq "TOP BOT"}] \
    "ports [dict get $schematic ports], [llength $lines] devices"
report netlist_cmim_top_first [expr {[lindex $lines 5] eq "XC2_3 TOP BOT cap_cmim w=12u l=8u"}] \
    "last device: [lindex $lines 5]"

puts "done magic_params_cmim"
quit -noprompt
