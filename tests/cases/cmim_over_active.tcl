# ------------------------------------------------------------------------------
# cmim_over_active.tcl   the largest MIM array laid over an hv PMOS, as GDS
# ------------------------------------------------------------------------------

# Run in Magic batch mode with MAG_IN (the built views) and TEST_OUT set.
# Prints the bbox of both instances in um (the array's is its Metal5 sheet) and writes TEST_OUT/cmim_over_active.gds.

set magdir $env(MAG_IN)
set out    $env(TEST_OUT)
file mkdir $out
addpath $magdir

load cmim_over_active -silent
foreach {name cell x y} {pmos hv_pmos_welltied_w30_l0p5_f3 0 0 array cmim_array_w9p2_l9p2_r4_c4 -15 -15} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    puts "bbox $name [select bbox]"
}
select clear
select top cell
gds write [file join $out cmim_over_active.gds]
puts "done cmim_over_active"
quit -noprompt
