# ------------------------------------------------------------------------------
# pulse_pump.tcl   five stages, delay chains and the Enable latch
# ------------------------------------------------------------------------------

cell  pulse_pump
ports {EN in VOUT out VDD inout VSS inout}

proc inverter {name in out} {
    instance $name lv_nor2_d1 [list A $in B VSS Y $out VDD VDD VSS VSS]
}
proc nor {name a b out} {
    instance $name lv_nor2_d1 [list A $a B $b Y $out VDD VDD VSS VSS]
}
proc delay {name size in out} {
    instance $name lv_delay_$size [list IN $in OUT $out VDD VDD VSS VSS]
}
proc output {k} {
    if {$k <= 0} {
        return VSS
    }
    if {$k == 5} {
        return VOUT
    }
    return O$k
}

# settling delay of each stage after S_CPL closes, sized at ss_cold; stage 1
# has no hand-off and keeps S_VDD closed through its whole step
set settle {
    5 {n4_d1_l0p5_c0 n4_d1_l0p5_c0}
    4 {n4_d1_l0p5_c0 n4_d1_l0p5_c0 n4_d1_l0p5_c0 n4_d1_l0p5_c0}
    3 {n4_d2_l2_c1}
    2 {n4_d2_l2_c1}
    1 {n6_d4_l2_c1p5}
}

# ==============================================================================
# Power-on reset
# ==============================================================================

# vok follows VDD once XPORS, an hv PMOS with its gate on VSS, outruns the
# two off NMOS of XPORL. Until then por holds r_5 low, and through it the
# Enable latch in reset and every r_k low. XPORL is a NOR cell with its
# supply pin on vok: its PMOS carry nothing, and its n-well holds vok down
# against the coupling of XPORS on a fast ramp.
instance XPORS hv_pmos_welltied_w4_l0p5_f1 {D vok G VSS S VDD W VDD}
instance XPORL lv_nor2_d1 {A VSS B VSS Y vok VDD vok VSS VSS}
inverter XPOR  vok por

# ==============================================================================
# Enable latch
# ==============================================================================

# A rise is taken once stage 5 has released, its precharge has settled and
# its reset has ended (nq_5 high). A fall is taken once q_1 has risen, which
# follows the opening of S_VDD_1 and the rise of every p_k and q_k: a fall
# taken earlier would find a stage whose release delays have not yet risen,
# and that stage would release at once, out of order.
#
# The latch is busy while r_5 is high and q_1 is low. Otherwise a low EN
# holds it in reset, so the rest state is set by level and the operating
# point with EN low is unique. ready holds back only its rise, which comes
# as nq_5 returns high.
inverter XIEN  EN nen
delay    XRDY  n6_d4_l2_c1p5_rise nq5 ready
inverter XIRDY ready nready
nor      XSET  nen nready set_req
nor      XBUSY q1 nr5 busy
nor      XRST  EN busy reset_req
nor      XLQ   reset_req enlb enl
nor      XLQB  set_req enl enlb

# ==============================================================================
# Stages and their timing
# ==============================================================================

# r_k is high while stage k is active: it rises with enl after stage k+1 has
# opened S_VDD and falls once stage k-1 has released (p_(k-1) low). Stage 5
# has no stage above it and follows nf_5, and por holds it low through the
# supply ramp. A release delay p_(k-1) holds r_k only while r_(k+1) is high
# (r_5 for stage 5 itself), so with enl and r_5 low no state of the delay
# chains raises a stage.
#
# On Enable's fall stage k releases in the order S_VDD, S_CPL, S_GND:
#   r_k falls       S_VDD closes and returns A_k to VDD, S_CPL's set ends
#                   and RST_k starts MP2's reset
#   d_k falls       S_GND closes, a release delay later
#   p_k falls       O_k has settled near VSS, and stage k+1 starts
#   q_k falls       RST_k ends
# MP2's reset needs A_k at VDD: with only the charge of C_k left on it, A_k
# sits below VDD and a PMOS pulled up from it has no drive at ss_cold.
for {set k 5} {$k >= 1} {incr k -1} {
    set tap [expr {$k <= 2 ? "VDD" : "A[expr {$k - 2}]"}]
    instance XS$k pump_stage [list A A$k O [output $k] OPREV [output [expr {$k - 1}]] \
        LO [output [expr {$k - 2}]] MID MID$k TAP $tap PRE VDD \
        CGND cgnd$k CCPL ccpl$k CVDD cvdd$k RST rst$k VSS VSS]

    if {$k == 1} {
        inverter XNF$k enl nf$k
    } else {
        set below [expr {$k - 1}]
        set above [expr {min($k + 1, 5)}]
        inverter XNP$below p$below np$below
        nor      XPG$below np$below nr$above pg$below
        nor      XNF$k enl pg$below nf$k
    }
    if {$k == 5} {
        nor XR$k nf$k por r$k
    } else {
        nor XR$k nh[expr {$k + 1}] nf$k r$k
    }

    # S_GND opens with r_k and closes a release delay after it falls
    delay    XDB$k n4_d1_l0p5_c0 r$k b$k
    instance XDN$k lv_delay_nor_n6_d4_l2_c1p5_fall [list IN r$k B r$k OUT d$k Y cgnd$k VDD VDD VSS VSS]

    # RST_k is high from the fall of r_k to the fall of q_k, never on the rise.
    # d_k and p_k time only their fall, by which they return to rest, so
    # their cells carry gate loads only on the nodes that are high at rest.
    # A load on a low node draws current through its oxide, 0.6 nW at ff,
    # 27 C and VDD 1.2 V. Their rise takes about a quarter of their fall.
    delay    XDP${k}_1 n6_d4_l2_c1p5_fall d$k p${k}_1
    delay    XDP${k}_2 n6_d4_l2_c1p5_fall p${k}_1 p${k}_2
    delay    XDP${k}_3 n6_d4_l2_c1p5_fall p${k}_2 p$k
    # The cell of q_1 holds back the rise instead, so that a fall of EN is
    # taken only after S_VDD_1 has opened (Enable latch)
    delay    XDQ$k [expr {$k == 1 ? "n6_d4_l2_c1p5_rise" : "n4_d2_l2_c1"}] p$k q$k
    inverter XNQ$k q$k nq$k
    nor      XRC$k r$k nq$k rst$k

    # S_CPL closes a non-overlap after S_GND opens, opens before it closes
    inverter XNR$k r$k nr$k
    inverter XNB$k b$k nb$k
    nor      XCPL$k nr$k nb$k ccpl$k

    # S_VDD opens a settling delay after S_CPL closes, closes first
    set from b$k
    set cells [dict get $settle $k]
    for {set i 1} {$i <= [llength $cells]} {incr i} {
        set to [expr {$i == [llength $cells] ? "e$k" : "s${k}_$i"}]
        delay XSD${k}_$i [lindex $cells [expr {$i - 1}]] $from $to
        set from $to
    }
    inverter XNE$k e$k ne$k
    nor      XSVO$k nr$k ne$k svo$k
    inverter XCVD$k svo$k cvdd$k

    # hand-off to the next stage
    if {$k > 1} {
        delay    XHO$k n4_d1_l0p5_c0 svo$k h$k
        inverter XNH$k h$k nh$k
    }
}
