# ==============================================================================
# delay_line.tcl  Magic drawing of the strobe delay line
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
# stage
set starve_p_w    9.8
set starve_p_l    0.5
set starve_n_w    2.5
set starve_n_l    0.5
set stage_p_w     3.4
set stage_n_w     1.5
set stage_l       0.15
set reset_w       0.42
set buffer_p_w    0.84
set buffer_n_w    0.42
set short_l       0.15

# strobe gate
set nand_p_w      2.0
set nand_n_w      1.0
set driver_p_w    3.0
set driver_n_w    6.0
set driver_nf     2

# bias and enable
set mb1_w         32.0
set mb2_w         1.0
set mb3_w         1.25
set mb4_w         0.42
set mb5_w         4.0
set mb6_w         1.0
set mb7_w         2.5
set mb8_w         0.42
set mirror_l      1.0
set diode_l       0.5
set ms1_w         8.0
set ms2_w         0.42
set ms3_w         0.42
set ms4_w         0.84
set ms5_w         0.42
set ms6_w         1.68
set ms7_w         0.84
set ms8_w         0.42
set sense_l       10.0

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
set pitch         15.0
set first_tap     -3
set last_tap      18
set gates         16
set dummies       3
set ring_gap      0.3
set row_bottom    -2.0
set vbp_strip     {0.2 1.2}
set rb0_y         -0.5
set rb15_y        -1.3
set rb_x          2.3
set rb15_x        14.0
set s_pin_x       2.76
# VBP_L and VBN_L carry only gate current, so their static drop is nil. The
# strips are 1 um of metal 2 so that a stage's gate kick settles on the line
# and not through the far mirror.

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------
# Terminal positions of the kit's nfet and pfet with the gate contact at the
# bottom and the guard ring's metal on top, relative to the device origin. Two
# fingers are drawn only below 0.26 um of length, where the generator puts the
# second finger's contact at the top.
proc geometry {polarity w l nf} {
    if {$nf == 1} {
        set offset [expr {$polarity eq "n" ? 0.155 : 0.18}]
        set low    [expr {-$w / 2 + $offset}]
        set high   [expr {$w / 2 + $offset}]
        set side   [expr {$l / 2 + 0.145}]
        set pad_lo [expr {$low - ($polarity eq "n" ? 0.39 : 0.435)}]
        return [dict create nf 1 low $low high $high \
            stripes [list [expr {-$side}] $side] gate_x 0.0 \
            pad_x [expr {max(0.145, $l / 2 - 0.02)}] \
            pad_lo $pad_lo pad_hi [expr {$pad_lo + 0.23}] \
            ring_x [expr {$l / 2 + 0.8}] ring_y [expr {$high + 0.56}] w $w]
    }
    set finger [expr {$l + 0.33}]
    set pad_lo [expr {-$w / 2 - ($polarity eq "n" ? 0.39 : 0.435)}]
    return [dict create nf 2 low [expr {-$w / 2}] high [expr {$w / 2}] \
        stripes [list [expr {-$finger}] 0.0 $finger] gate_x [expr {-$finger / 2}] \
        finger $finger pad_x 0.145 pad_lo $pad_lo pad_hi [expr {$pad_lo + 0.23}] \
        ring_x [expr {$finger + 0.655}] \
        ring_y [expr {$w / 2 + ($polarity eq "n" ? 0.87 : 0.915)}] \
        polarity $polarity w $w]
}

proc make {polarity w l {nf 1}} {
    global made
    set key "$polarity $w $l $nf"
    if {![info exists made($key)]} {
        set kind [expr {$polarity eq "n" ? "nfet_01v8" : "pfet_01v8"}]
        set name [string map {. p} "${polarity}_${w}_${l}_$nf"]
        set here [cellname list self]
        set def [device $kind $name w [expr {$w / $nf}] l $l nf $nf topc 0 viagt 100]
        if {$here ne "scratch"} { load $here }
        set made($key) [list $def [geometry $polarity [expr {$w / $nf}] $l $nf]]
    }
    return $made($key)
}

# Places a device with its guard ring's top edge at top; returns x, y and geometry
proc put {device x top} {
    lassign $device def g
    set y [expr {$top - [dict get $g ring_y]}]
    place $def $x $y
    if {[dict get $g nf] == 2} {
        # join both fingers in poly under the first finger's contact and grow
        # the second finger's contact to the minimum metal 1 area
        set finger [dict get $g finger]
        set half [expr {[dict get $g w] / 2}]
        rect poly [expr {$x - $finger / 2 - 0.165}] [expr {$y + [dict get $g pad_lo] - 0.05}] \
            [expr {$x + $finger / 2 + 0.075}] [expr {$y - $half - 0.11}]
        set lift [expr {[dict get $g polarity] eq "n" ? 0.16 : 0.205}]
        rect m1 [expr {$x + $finger / 2 - 0.145}] [expr {$y + $half + $lift}] \
            [expr {$x + $finger / 2 + 0.145}] [expr {$y + $half + $lift + 0.34}]
    }
    return [list $x $y $g]
}

proc stripe_x {d index} {
    lassign $d x y g
    return [expr {$x + [lindex [dict get $g stripes] $index]}]
}

proc gate_x {d} {
    lassign $d x y g
    return [expr {$x + [dict get $g gate_x]}]
}

proc ring_top {d} {
    lassign $d x y g
    return [expr {$y + [dict get $g ring_y]}]
}

# Gate contact extended down to a via at height to
proc gate_via {d to {cut via1}} {
    lassign $d x y g
    set gx [gate_x $d]
    set half [dict get $g pad_x]
    rect m1 [expr {$gx - $half}] $to [expr {$gx + $half}] [expr {$y + [dict get $g pad_hi]}]
    via via1 $gx $to
    if {$cut eq "via2"} { via via2 $gx $to }
}

proc stripe_via {d index at} {
    strap_via [stripe_x $d $index] $at
}

# Source stripe joined to the guard ring's metal on top
proc to_ring {d index} {
    lassign $d x y g
    set sx [stripe_x $d $index]
    if {[dict get $g nf] == 2 && $index == 2} {
        # the second finger's gate contact sits above this stripe, so the
        # strap runs up beside it
        rect m1 [expr {$sx + 0.05}] [expr {$y + [dict get $g high] - 0.3}] \
            [expr {$sx + 0.45}] [expr {$y + [dict get $g ring_y] + 0.03}]
        return
    }
    rect m1 [expr {$sx - 0.115}] [expr {$y + [dict get $g high] - 0.01}] \
        [expr {$sx + 0.115}] [expr {$y + [dict get $g ring_y] + 0.03}]
}

proc jumper {x1 x2 at} {
    rect m1 [expr {$x1 - 0.115}] [expr {$at - 0.15}] [expr {$x2 + 0.115}] [expr {$at + 0.15}]
}

proc wire2 {x1 x2 at} {
    rect m2 [expr {min($x1, $x2)}] [expr {$at - 0.15}] [expr {max($x1, $x2)}] [expr {$at + 0.15}]
}

proc wire3 {x y1 y2} {
    rect m3 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

proc ring_line {top x1 x2} {
    rect m1 $x1 [expr {$top - 0.2}] $x2 [expr {$top + 0.03}]
}

proc gap {left right} {
    lassign $left lx ly lg
    lassign $right rx ry rg
    return [expr {($lx + [dict get $lg ring_x] + $rx - [dict get $rg ring_x]) / 2}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
set mp_starve [make p $starve_p_w $starve_p_l]
set mn_starve [make n $starve_n_w $starve_n_l]
set mp_stage  [make p $stage_p_w $stage_l]
set mn_stage  [make n $stage_n_w $stage_l]
set mp_reset  [make p $reset_w $short_l]
set mn_reset  [make n $reset_w $short_l]
set mp_buffer [make p $buffer_p_w $short_l]
set mn_buffer [make n $buffer_n_w $short_l]
set mp_nand   [make p $nand_p_w $short_l]
set mn_nand   [make n $nand_n_w $short_l]
set mp_driver [make p $driver_p_w $short_l $driver_nf]
set mn_driver [make n $driver_n_w $short_l $driver_nf]

# Device columns of the stage, left to right, each one ring gap from the next
proc columns {start devices} {
    set x $start
    set centres {}
    foreach device $devices {
        set g [lindex $device 1]
        set x [expr {$x + [dict get $g ring_x]}]
        lappend centres $x
        set x [expr {$x + [dict get $g ring_x] + $::ring_gap}]
    }
    return $centres
}

# ------------------------------------------------------------------------------
# Stage: two starved inverters, reset devices and tap buffer
# ------------------------------------------------------------------------------
load delay_stage

# The starvers keep the slot of a 1 um length and the switches that of 0.25 um,
# so the stage's routing is the one checked at those lengths.
proc slot {device length {keep 1.0}} {
    set geometry [lindex $device 1]
    dict set geometry ring_x [expr {[dict get $geometry ring_x] + max(0, $keep - $length) / 2}]
    return [lreplace $device 1 1 $geometry]
}

lassign [columns 0.55 [list [slot $mp_starve $starve_p_l] [slot $mp_stage $stage_l 0.25] $mp_reset \
    $mp_buffer [slot $mp_stage $stage_l 0.25] [slot $mp_starve $starve_p_l]]] xa xb xc xd xe xf

# PMOS band, rings' top edges aligned
set p_bottom [expr {[lindex $vbp_strip 1] + 0.4}]
set p_top    [expr {$p_bottom + 2 * [dict get [lindex $mp_starve 1] ring_y]}]
set mp1 [put $mp_starve $xa $p_top]
set mp2 [put $mp_stage  $xb $p_top]
set mp5 [put $mp_reset  $xc $p_top]
set mp6 [put $mp_buffer $xd $p_top]
set mp4 [put $mp_stage  $xe $p_top]
set mp3 [put $mp_starve $xf $p_top]
rect nwell 0 [expr {$p_bottom - 0.18}] $pitch [expr {$p_top + 0.18}]

set in_x   $xb
set a_x    [gap $mp2 $mp5]
set tn_x   [gap $mp5 $mp6]
set tap_x  [gap $mp6 $mp4]
set supply_x [list [gap $mp1 $mp2] [gap $mp4 $mp3]]

# The A, EN and TAP chain lines run below the switches' gate contacts, which
# sit at the foot of each switch, so they follow the switch width.
proc pad_drop {device} {
    set g [lindex $device 1]
    return [expr {[dict get $g ring_y] - [dict get $g pad_lo]}]
}
set p_pad    [expr {$p_top - [pad_drop $mp_stage]}]
set a_p_y    [expr {$p_pad - 0.605}]
set en_y     [expr {$p_pad - 1.305}]
set chain_y  [expr {$p_pad - 2.105}]
set high_y   [expr {$p_top - 0.77}]
set mid_y    [expr {$p_top - 1.3}]

# starvers onto VBP_L
foreach d [list $mp1 $mp3] {
    gate_via $d [expr {([lindex $vbp_strip 0] + [lindex $vbp_strip 1]) / 2}]
}
to_ring $mp1 0
to_ring $mp3 1
jumper [stripe_x $mp1 1] [stripe_x $mp2 0] $mid_y
jumper [stripe_x $mp4 1] [stripe_x $mp3 0] $mid_y

# first inverter: input from the chain, A on the jumper to the reset device
gate_via $mp2 $a_p_y via2
wire3 $in_x $chain_y $a_p_y
via via2 $in_x $chain_y
jumper [stripe_x $mp2 1] [stripe_x $mp5 0] $high_y
via via1 $a_x $high_y
via via2 $a_x $high_y
gate_via $mp5 $en_y
to_ring $mp5 1

# second inverter: gate on A, TAP from the left stripe
gate_via $mp4 $a_p_y
wire2 $a_x [gate_x $mp4] $a_p_y
via via2 $a_x $a_p_y
stripe_via $mp4 0 [expr {$p_top - 1.28}]
wire2 [stripe_x $mp4 0] $tap_x [expr {$p_top - 1.28}]
via via2 $tap_x [expr {$p_top - 1.28}]
via via2 $tap_x $chain_y

# tap buffer
set buffer_gate_y [expr {[ring_top $mp6] - [dict get [lindex $mp6 2] ring_y] + [dict get [lindex $mp6 2] pad_lo] - 0.3}]
gate_via $mp6 $buffer_gate_y
wire2 [gate_x $mp6] $tap_x $buffer_gate_y
via via2 $tap_x $buffer_gate_y
to_ring $mp6 0
stripe_via $mp6 1 [expr {$p_top - 0.9}]
wire2 [stripe_x $mp6 1] $tn_x [expr {$p_top - 0.9}]
via via2 $tn_x [expr {$p_top - 0.9}]

ring_line $p_top [expr {$xa - [dict get [lindex $mp1 2] ring_x] + 0.11}] [expr {$xf + [dict get [lindex $mp3 2] ring_x] - 0.11}]
foreach x $supply_x { stack $x [expr {$p_top - 0.085}] via3 }

# NMOS band
set vbn_strip [list [expr {$p_top + 0.7}] [expr {$p_top + 1.7}]]
# The band grows by as much as the switches' gate contacts drop below those of
# a 0.7 um switch, so the lines under them keep their place above VBN_L.
set n_extra [expr {max(0.0, [pad_drop $mn_stage] - 1.65)}]
set n_top [expr {$p_top + 2.0 + 2 * [dict get [lindex $mn_starve 1] ring_y] + $n_extra}]
set n_pad [expr {$n_top - [pad_drop $mn_stage]}]
set mn1 [put $mn_starve $xa $n_top]
set mn2 [put $mn_stage  $xb $n_top]
set mn6 [put $mn_buffer $xc $n_top]
set mn5 [put $mn_reset  $xd $n_top]
set mn4 [put $mn_stage  $xe $n_top]
set mn3 [put $mn_starve $xf $n_top]

set a_n_y   [expr {$n_pad - 0.95}]
set en_b_y  [expr {$n_pad - 1.65}]
set n_high  [expr {$n_top - 0.77}]
set n_mid   [expr {$n_top - 0.95}]

foreach d [list $mn1 $mn3] {
    gate_via $d [expr {([lindex $vbn_strip 0] + [lindex $vbn_strip 1]) / 2}]
}
to_ring $mn1 0
to_ring $mn3 1
jumper [stripe_x $mn1 1] [stripe_x $mn2 0] $n_mid
jumper [stripe_x $mn4 1] [stripe_x $mn3 0] $n_mid

# first inverter
set in_n_y [expr {[ring_top $mn2] - [dict get [lindex $mn2 2] ring_y] + [dict get [lindex $mn2 2] pad_lo] - 0.3}]
gate_via $mn2 $in_n_y via2
wire3 $in_x $a_p_y $in_n_y
stripe_via $mn2 1 [expr {$n_top - 0.8}]
wire2 [stripe_x $mn2 1] $a_x [expr {$n_top - 0.8}]
via via2 $a_x [expr {$n_top - 0.8}]
wire3 $a_x $a_p_y [expr {$n_top - 0.8}]

# second inverter and reset
gate_via $mn4 $a_n_y
wire2 $a_x [gate_x $mn4] $a_n_y
via via2 $a_x $a_n_y
gate_via $mn5 $en_b_y
to_ring $mn5 0
jumper [stripe_x $mn5 1] [stripe_x $mn4 0] $n_high
via via1 $tap_x $n_high
via via2 $tap_x $n_high
wire3 $tap_x $chain_y $n_high

# tap buffer
set buffer_n_gate_y [expr {[ring_top $mn6] - [dict get [lindex $mn6 2] ring_y] + [dict get [lindex $mn6 2] pad_lo] - 0.3}]
gate_via $mn6 $buffer_n_gate_y
wire2 [gate_x $mn6] $tap_x $buffer_n_gate_y
via via2 $tap_x $buffer_n_gate_y
to_ring $mn6 0
stripe_via $mn6 1 $n_high
wire2 [stripe_x $mn6 1] $tn_x $n_high
via via2 $tn_x $n_high

ring_line $n_top -0.2 [expr {$pitch + 0.2}]
foreach x $supply_x { stack $x [expr {$n_top - 0.085}] via3 }

set stage_height [expr {$n_top + 0.5}]
wire3 $tn_x [expr {$p_top - 0.9}] $stage_height

# ------------------------------------------------------------------------------
# Strobe gate: NAND3 of TN, OPEN and ARM, then the NAND2 driver
# ------------------------------------------------------------------------------
set open_y    0.6
set arm_y     1.4
set driver_n  [lindex $mn_driver 1]
set gate_n_top [expr {2.0 + 2 * [dict get $driver_n ring_y]}]
set gate_p_top [expr {$gate_n_top + 1.2 + 2 * [dict get [lindex $mp_nand 1] ring_y]}]
set gate_height [expr {$gate_p_top + 0.9}]

proc strobe_gate {name dummy} {
    global mn_driver mp_driver mn_nand mp_nand tn_x rb_x rb15_x s_pin_x pitch
    global open_y arm_y gate_n_top gate_p_top gate_height
    load $name

    lassign [columns 0.465 [list $mn_driver $mn_driver $mn_nand $mn_nand $mn_nand $mn_driver]] \
        x12 x11 x8 x9 x10 x14
    set x_x [expr {($x11 + [dict get [lindex $mn_driver 1] ring_x] + $x8 - [dict get [lindex $mn_nand 1] ring_x]) / 2}]

    # NMOS row
    set mn12 [put $mn_driver $x12 $gate_n_top]
    set mn11 [put $mn_driver $x11 $gate_n_top]
    set mn8  [put $mn_nand   $x8  $gate_n_top]
    set mn9  [put $mn_nand   $x9  $gate_n_top]
    set mn10 [put $mn_nand   $x10 $gate_n_top]
    set n_gate_y [expr {[lindex $mn11 1] + [dict get [lindex $mn11 2] pad_lo] - 0.3}]
    set nand_gate_y [expr {[lindex $mn8 1] + [dict get [lindex $mn8 2] pad_lo] - 0.3}]

    gate_via $mn12 $n_gate_y
    wire2 [gate_x $mn12] $rb_x $n_gate_y
    via via2 $rb_x $n_gate_y
    gate_via $mn11 $n_gate_y
    wire2 [gate_x $mn11] $x_x $n_gate_y
    via via2 $x_x $n_gate_y
    to_ring $mn12 0
    to_ring $mn12 2

    # Y across the stack, S from the middle stripe
    set y_y 3.3
    set y_end [stripe_x $mn11 2]
    stripe_via $mn12 1 $y_y
    stripe_via $mn11 0 $y_y
    stripe_via $mn11 2 $y_y
    stripe_via $mn11 1 5.0
    via via2 [stripe_x $mn11 1] 5.0

    # NAND3 stack
    gate_via $mn8 $nand_gate_y
    wire2 [gate_x $mn8] $tn_x $nand_gate_y
    via via2 $tn_x $nand_gate_y
    gate_via $mn9 $open_y
    gate_via $mn10 $arm_y
    set stack_y [expr {$gate_n_top - 0.84}]
    jumper [stripe_x $mn8 1] [stripe_x $mn9 0] $stack_y
    jumper [stripe_x $mn9 1] [stripe_x $mn10 0] $stack_y
    to_ring $mn10 1
    stripe_via $mn8 0 [expr {$gate_n_top - 1.04}]
    wire2 [stripe_x $mn8 0] $x_x [expr {$gate_n_top - 1.04}]
    via via2 $x_x [expr {$gate_n_top - 1.04}]

    if {$dummy} {
        set mn14 [put $mn_driver $x14 $gate_n_top]
        gate_via $mn14 $n_gate_y
        wire2 [gate_x $mn14] $rb15_x $n_gate_y
        via via2 $rb15_x $n_gate_y
        stripe_via $mn14 1 $y_y
        to_ring $mn14 0
        to_ring $mn14 2
        set y_end [stripe_x $mn14 1]
    }
    wire2 [stripe_x $mn12 1] $y_end $y_y
    ring_line $gate_n_top -0.2 [expr {$pitch + 0.2}]
    foreach x {3.1 9.55} { stack $x [expr {$gate_n_top - 0.085}] via3 }

    # PMOS row
    set mp12 [put $mp_driver $x12 $gate_p_top]
    set mp11 [put $mp_driver $x11 $gate_p_top]
    set mp8  [put $mp_nand   $x8  $gate_p_top]
    set mp9  [put $mp_nand   $x9  $gate_p_top]
    set mp10 [put $mp_nand   $x10 $gate_p_top]
    set p_bottom [expr {$gate_p_top - 2 * [dict get [lindex $mp_nand 1] ring_y]}]
    rect nwell 0 [expr {$p_bottom - 0.18}] $pitch [expr {$gate_p_top + 0.18}]
    set p_gate_y [expr {min([lindex $mp8 1] + [dict get [lindex $mp8 2] pad_lo], [lindex $mp11 1] + [dict get [lindex $mp11 2] pad_lo]) - 0.3}]

    gate_via $mp12 $p_gate_y
    wire2 [gate_x $mp12] $rb_x $p_gate_y
    via via2 $rb_x $p_gate_y
    wire3 $rb_x 0 $p_gate_y
    gate_via $mp11 $p_gate_y
    wire2 [gate_x $mp11] $x_x $p_gate_y
    via via2 $x_x $p_gate_y
    gate_via $mp8 $p_gate_y
    wire2 [gate_x $mp8] $tn_x $p_gate_y
    via via2 $tn_x $p_gate_y
    wire3 $tn_x 0 $p_gate_y
    gate_via $mp9 $p_gate_y via2
    wire3 $x9 $open_y $p_gate_y
    via via2 $x9 $open_y
    gate_via $mp10 $p_gate_y via2
    wire3 $x10 $arm_y $p_gate_y
    via via2 $x10 $arm_y

    # X: NAND3 drains across to the driver gates
    set x_y 9.5
    to_ring $mp8 0
    jumper [stripe_x $mp8 1] [stripe_x $mp9 0] [expr {$gate_p_top - 1.02}]
    to_ring $mp9 1
    to_ring $mp10 0
    stripe_via $mp9 0 $x_y
    stripe_via $mp10 1 $x_y
    wire2 $x_x [stripe_x $mp10 1] $x_y
    via via2 $x_x $x_y
    wire3 $x_x $n_gate_y $x_y

    # S: driver middle stripes, up to the pin
    set s_x [stripe_x $mp11 1]
    set pin_y [expr {$gate_height - 0.35}]
    to_ring $mp11 0
    to_ring $mp11 2
    stripe_via $mp11 1 $x_y
    via via2 $s_x $x_y
    wire3 $s_x 5.0 $pin_y
    via via2 $s_x $pin_y
    wire2 $s_pin_x $s_x $pin_y
    via via1 $s_pin_x $pin_y
    rect m1 [expr {$s_pin_x - 0.145}] $pin_y [expr {$s_pin_x + 0.145}] $gate_height
    set ring_end [expr {$x10 + [dict get [lindex $mp10 2] ring_x] - 0.11}]

    to_ring $mp12 0
    to_ring $mp12 2
    if {!$dummy} {
        stripe_via $mp12 1 $x_y
        wire2 [stripe_x $mp12 1] $s_x $x_y
    } else {
        # PD crosses S and X on metal 4, between the supply rails
        set mp14 [put $mp_driver $x14 $gate_p_top]
        gate_via $mp14 $p_gate_y
        wire2 [gate_x $mp14] $rb15_x $p_gate_y
        via via2 $rb15_x $p_gate_y
        wire3 $rb15_x 0 $p_gate_y
        wire3 $rb15_x 0 $n_gate_y
        set link_y 10.35
        foreach index {0 2} {
            stripe_via $mp14 $index $link_y
            via via2 [stripe_x $mp14 $index] $link_y
        }
        rect m3 $s_x [expr {$link_y - 0.15}] [stripe_x $mp14 2] [expr {$link_y + 0.15}]
        foreach d [list $mp12 $mp14] {
            stripe_via $d 1 $x_y
            via via2 [stripe_x $d 1] $x_y
            via via3 [stripe_x $d 1] $x_y
        }
        rect m4 [stripe_x $mp12 1] [expr {$x_y - 0.15}] [stripe_x $mp14 1] [expr {$x_y + 0.15}]
        set ring_end [expr {$x14 + [dict get [lindex $mp14 2] ring_x] - 0.11}]
    }
    ring_line $gate_p_top [expr {$x12 - [dict get [lindex $mp12 2] ring_x] + 0.11}] $ring_end
    foreach x {7.0 11.0} { stack $x [expr {$gate_p_top - 0.085}] via3 }
}

strobe_gate strobe_gate 0
strobe_gate dummy_gate 1

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------
load delay_line

set row_left   [expr {$first_tap * $pitch}]
set row_right  [expr {($last_tap + 1) * $pitch}]
set row_top    [expr {$stage_height + $gate_height}]

for {set t $first_tap} {$t <= $last_tap} {incr t} {
    getcell delay_stage child 0 0 parent [um [expr {$t * $pitch}]] 0
}
for {set k 0} {$k < $gates + $dummies} {incr k} {
    set cell [expr {$k < $gates ? "strobe_gate" : "dummy_gate"}]
    getcell $cell child 0 0 parent [um [expr {$k * $pitch}]] [um $stage_height]
}

# AVSS shields between columns
for {set t $first_tap} {$t <= $last_tap + 1} {incr t} {
    set x [expr {$t * $pitch}]
    rect m1 [expr {$x - 0.2}] $row_bottom [expr {$x + 0.2}] $row_top
}

# TAP chain: each tap drives the next stage's input
for {set t $first_tap} {$t < $last_tap} {incr t} {
    set x [expr {$t * $pitch}]
    wire2 [expr {$x + $tap_x - 0.25}] [expr {$x + $pitch + $in_x + 0.25}] $chain_y
}
set fire_x [expr {$row_left + 0.5}]
wire2 $fire_x [expr {$row_left + $in_x + 0.25}] $chain_y
port_label FIRE m2 $fire_x [expr {$chain_y - 0.15}] [expr {$fire_x + 0.4}] [expr {$chain_y + 0.15}]

# Re-sample lines, each up its own column from the bottom edge
for {set k 0} {$k < $gates} {incr k} {
    set x [expr {$k * $pitch + $rb_x}]
    wire3 $x $row_bottom $stage_height
    port_label RESAMPLE_B\[$k\] m3 [expr {$x - 0.15}] $row_bottom [expr {$x + 0.15}] [expr {$row_bottom + 0.4}]
}
for {set k $gates} {$k < $gates + $dummies} {incr k} {
    set x [expr {$k * $pitch}]
    wire3 [expr {$x + $rb_x}] [expr {$rb0_y - 0.15}] $stage_height
    via via2 [expr {$x + $rb_x}] $rb0_y
    wire3 [expr {$x + $rb15_x}] [expr {$rb15_y - 0.15}] $stage_height
    via via2 [expr {$x + $rb15_x}] $rb15_y
}
via via2 $rb_x $rb0_y
wire2 $rb_x [expr {($gates + $dummies - 1) * $pitch + $rb_x}] $rb0_y
via via2 [expr {($gates - 1) * $pitch + $rb_x}] $rb15_y
wire2 [expr {($gates - 1) * $pitch + $rb_x}] [expr {($gates + $dummies - 1) * $pitch + $rb15_x}] $rb15_y

# Strobe outputs at the top edge, under the array's switch gates
for {set k 0} {$k < $gates + $dummies} {incr k} {
    set x [expr {$k * $pitch + $s_pin_x}]
    set name [expr {$k < $gates ? "S\[$k\]" : "SD\[[expr {$k - $gates}]\]"}]
    port_label $name m1 [expr {$x - 0.145}] [expr {$row_top - 0.3}] [expr {$x + 0.145}] $row_top
}

# Row lines
set window_x   [expr {$row_left - 1.0}]
set bias_nets  {VBP_L EN VBN_L EN_B ARM}
foreach net $bias_nets { set reach($net) [expr {$window_x - 0.8 * [lsearch $bias_nets $net]}] }
set vbp_mid    [expr {([lindex $vbp_strip 0] + [lindex $vbp_strip 1]) / 2}]
set vbn_mid    [expr {([lindex $vbn_strip 0] + [lindex $vbn_strip 1]) / 2}]
set open_row   [expr {$stage_height + $open_y}]
set arm_row    [expr {$stage_height + $arm_y}]
set row_y(VBP_L) $vbp_mid
set row_y(EN)    $en_y
set row_y(VBN_L) $vbn_mid
set row_y(EN_B)  $en_b_y
set row_y(ARM)   $arm_row
rect m2 [expr {$reach(VBP_L) - 0.25}] [lindex $vbp_strip 0] $row_right [lindex $vbp_strip 1]
rect m2 [expr {$reach(VBN_L) - 0.25}] [lindex $vbn_strip 0] $row_right [lindex $vbn_strip 1]
wire2 [expr {$reach(EN) - 0.25}] $row_right $en_y
wire2 [expr {$reach(EN_B) - 0.25}] $row_right $en_b_y
wire2 [expr {$reach(ARM) - 0.25}] $row_right $arm_row
wire2 [expr {$row_left + 0.5}] $row_right $open_row
port_label OPEN m2 [expr {$row_left + 0.5}] [expr {$open_row - 0.15}] [expr {$row_left + 0.9}] [expr {$open_row + 0.15}]

# ------------------------------------------------------------------------------
# Trailing end: END inverter on the last tap
# ------------------------------------------------------------------------------
set end_x [expr {$row_right + $in_x}]
set mp13 [put $mp_stage $end_x $p_top]
set mn13 [put $mn_stage $end_x $n_top]
rect nwell $row_right [expr {$p_bottom - 0.18}] [expr {$end_x + 1.5}] [expr {$p_top + 0.18}]
wire2 [expr {$row_right - $pitch + $tap_x - 0.25}] [expr {$end_x + 0.25}] $chain_y
via via2 $end_x $chain_y
gate_via $mp13 $a_p_y via2
gate_via $mn13 $in_n_y via2
wire3 $end_x $chain_y $in_n_y
to_ring $mp13 0
to_ring $mn13 0
set end_drain [expr {$row_right + $a_x}]
stripe_via $mp13 1 $high_y
wire2 [stripe_x $mp13 1] $end_drain $high_y
via via2 $end_drain $high_y
stripe_via $mn13 1 [expr {$n_top - 0.8}]
wire2 [stripe_x $mn13 1] $end_drain [expr {$n_top - 0.8}]
via via2 $end_drain [expr {$n_top - 0.8}]
wire3 $end_drain $high_y [expr {$n_top - 0.8}]
ring_line $p_top [expr {$row_right + 0.6}] [expr {$end_x + 0.8}]
stack [expr {$row_right + [lindex $supply_x 0]}] [expr {$p_top - 0.085}] via3
ring_line $n_top [expr {$row_right - 0.2}] [expr {$end_x + 0.8}]
stack [expr {$row_right + [lindex $supply_x 0]}] [expr {$n_top - 0.085}] via3
set row_end [expr {$end_x + 4.0}]

# ------------------------------------------------------------------------------
# Leading end: bias mirrors and enable
# ------------------------------------------------------------------------------
# One channel of metal 2 tracks under both rows; every terminal drops to its
# track on metal 3. The PMOS row hangs from the upper AVDD rail and the NMOS
# row from the stage's AVSS rail.
set tracks {AVDD VBP VBN ARM ARM_B {} VBN_L VBP_L SENSE EN_B EN}
set track_top [expr {$p_top - 0.1}]
foreach net $tracks {
    if {$net ne ""} { set track($net) [expr {$track_top - 0.7 * [lsearch $tracks $net]}] }
}

# name polarity w l, then left, gate and right terminals: a net, "ring" for a
# source on the guard ring, "pair" for the stripe joined to the next device
set p_row [list \
    [list mb1 p $mb1_w $mirror_l ring VBP pair] \
    [list mb2 p $mb2_w $short_l  pair ARM_B VBN_L] \
    [list mb7 p $mb7_w $diode_l  ring VBP_L pair VBP_L] \
    [list mb8 p $mb8_w $short_l  pair ARM ring] \
    [list ms1 p $ms1_w $mirror_l ring VBP pair] \
    [list ms2 p $ms2_w $short_l  pair ARM_B SENSE] \
    [list ms4 p $ms4_w $short_l  ring SENSE EN_B] \
    [list ms6 p $ms6_w $short_l  ring EN_B EN]]
set n_row [list \
    [list mb5 n $mb5_w $mirror_l ring VBN pair] \
    [list mb6 n $mb6_w $short_l  pair ARM VBP_L] \
    [list mb3 n $mb3_w $diode_l  ring VBN_L pair VBN_L] \
    [list mb4 n $mb4_w $short_l  pair ARM_B ring] \
    [list ms8 n $ms8_w $sense_l  ring AVDD pair] \
    [list ms3 n $ms3_w $sense_l  pair AVDD SENSE] \
    [list ms5 n $ms5_w $short_l  ring SENSE EN_B] \
    [list ms7 n $ms7_w $short_l  ring EN_B EN]]

proc span {net x} {
    global track_lo track_hi
    if {![info exists track_lo($net)]} { set track_lo($net) $x; set track_hi($net) $x }
    set track_lo($net) [expr {min($track_lo($net), $x)}]
    set track_hi($net) [expr {max($track_hi($net), $x)}]
}

proc drop {net x y} {
    global track
    via via2 $x $y
    wire3 $x $y $track($net)
    via via2 $x $track($net)
    span $net $x
}

# Draws one row leftwards from right; returns its left end
proc bias_row {devices right top} {
    global ring_gap
    set x $right
    set previous {}
    foreach spec [lreverse $devices] {
        lassign $spec name polarity w l left gate right_net
        set device [make $polarity $w $l]
        set g [lindex $device 1]
        set gap [expr {$right_net eq "pair" ? $ring_gap : 1.0}]
        if {$previous eq ""} { set gap 0 }
        set x [expr {$x - $gap - [dict get $g ring_x]}]
        set d [put $device $x $top]
        set at [expr {$top - 0.77}]
        set gate_y [expr {[lindex $d 1] + [dict get $g pad_lo] - 0.3}]
        gate_via $d $gate_y
        drop $gate $x $gate_y
        foreach index {0 1} net [list $left $right_net] sign {-1 1} {
            if {$net eq "ring"} {
                to_ring $d $index
            } elseif {$net ne "pair"} {
                set sx [stripe_x $d $index]
                set vx [expr {abs($sx - $x) >= 0.75 ? $sx : $x + $sign * 0.75}]
                stripe_via $d $index $at
                wire2 $sx $vx $at
                drop $net $vx $at
            }
        }
        if {$right_net eq "pair"} {
            jumper [stripe_x $d 1] [stripe_x $previous 0] $at
            if {[llength $spec] > 7} {
                set mid [expr {([stripe_x $d 1] + [stripe_x $previous 0]) / 2}]
                via via1 $mid $at
                drop [lindex $spec 7] $mid $at
            }
        }
        set previous $d
        set x [expr {$x - [dict get $g ring_x]}]
    }
    return $x
}

set bias_p_top [expr {$stage_height + $gate_p_top}]
set p_right [expr {$window_x - 0.8 * [llength $bias_nets] - 1.5}]
set p_left [bias_row $p_row $p_right $bias_p_top]
rect nwell [expr {$p_left - 0.18}] [expr {$bias_p_top - 2 * [dict get [lindex [make p $mb1_w $mirror_l] 1] ring_y] - 0.18}] \
    [expr {$p_right + 0.18}] [expr {$bias_p_top + 0.18}]
ring_line $bias_p_top [expr {$p_left + 0.11}] [expr {$p_right - 0.11}]
foreach x [list [expr {$p_left + 1.0}] [expr {$p_right - 1.0}]] { stack $x [expr {$bias_p_top - 0.085}] via3 }

set n_right [expr {$p_left - 2.0}]
set n_left [bias_row $n_row $n_right $n_top]
ring_line $n_top [expr {$n_left + 0.11}] [expr {$n_right - 0.11}]
foreach x [list [expr {$n_left + 1.0}] [expr {$n_right - 1.0}]] { stack $x [expr {$n_top - 0.085}] via3 }
set row_start [expr {$n_left - 1.5}]

# AVDD track onto the stage rail above it
span AVDD [expr {$n_left - 0.5}]
stack [expr {$n_left - 0.5}] $track(AVDD) via3

# tracks, the row nets on to the window
foreach net $bias_nets {
    span $net $reach($net)
    via via2 $reach($net) $track($net)
    wire3 $reach($net) $track($net) $row_y($net)
    via via2 $reach($net) $row_y($net)
}
foreach net {VBP VBN ARM_B} { span $net [expr {$row_start + 0.5}] }
foreach net [array names track_lo] {
    wire2 [expr {$track_lo($net) - 0.25}] [expr {$track_hi($net) + 0.25}] $track($net)
}
foreach net {VBP VBN ARM_B} {
    port_label $net m2 [expr {$row_start + 0.25}] [expr {$track($net) - 0.15}] [expr {$row_start + 0.65}] [expr {$track($net) + 0.15}]
}
port_label ARM m2 [expr {$reach(ARM) - 0.25}] [expr {$arm_row - 0.15}] [expr {$reach(ARM) + 0.15}] [expr {$arm_row + 0.15}]

# ------------------------------------------------------------------------------
# Supply rails
# ------------------------------------------------------------------------------
set avdd_rails [list $p_top [expr {$stage_height + $gate_p_top}]]
set avss_rails [list $n_top [expr {$stage_height + $gate_n_top}]]
foreach y [concat $avdd_rails $avss_rails] {
    rect m4 $row_start [expr {$y - 0.6}] $row_end [expr {$y + 0.4}]
}
# AVDD is strapped by metal 5 under the stage, below the tap trunks, and AVSS
# by a 3 um metal 4 rail, about 1.5 and 3.5 Ohm from the bias end to the last
# tap, so a switching stage moves its starvers' sources by under 0.1 mV.
set strap_y [list [lindex $vbp_strip 1] [expr {$chain_y - 0.6}]]
rect m5 $row_start [lindex $strap_y 0] $row_end [lindex $strap_y 1]
rect m4 $row_start [expr {$n_top + 0.4}] $row_end [expr {$n_top + 2.4}]
for {set t $first_tap} {$t <= $last_tap} {incr t} {
    set x [expr {$t * $pitch + 12.9}]
    set y [expr {[lindex $strap_y 1] - 0.9}]
    rect m4 [expr {$x - 0.4}] $y [expr {$x + 0.4}] $p_top
    pad m4 $x $y 0.8
    pad via4 $x $y 0.6
}

# both AVDD rails joined at each end of the row
foreach x [list [expr {$p_right + 1.0}] [expr {$end_x + 2.0}]] {
    via via3 $x [expr {[lindex $avdd_rails 0] - 0.1}]
    via via3 $x [expr {[lindex $avdd_rails 1] - 0.1}]
    wire3 $x [expr {[lindex $avdd_rails 0] - 0.1}] [expr {[lindex $avdd_rails 1] - 0.1}]
}
port_label AVDD m4 $row_start [expr {[lindex $avdd_rails 1] - 0.6}] [expr {$row_start + 1.0}] [expr {[lindex $avdd_rails 1] + 0.4}]
port_label AVSS m4 $row_start [expr {[lindex $avss_rails 0] - 0.6}] [expr {$row_start + 1.0}] [expr {[lindex $avss_rails 0] + 0.4}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
file mkdir build/gds
gds write build/gds/delay_line.gds
quit -noprompt
