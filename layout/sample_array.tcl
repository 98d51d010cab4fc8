# ==============================================================================
# sample_array.tcl  Magic drawing of the sampler array
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
set switch_w      8.0
set switch_l      0.15
set switch_nf     2
set follower_w    3.0
set follower_l    0.35
set park_w        3.3
set mux_w         1.0
set mux_l         0.15
set hold_side     12.2
set refbus_w      4.0
set refbus_l      0.15
set source_w      4.0
set source_l      1.0
set source_nf     4

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
set pitch         15.0
set active        16
set trailing      3
set device_y      5.5
set col_bus       {9.6 12.6}
set sbus_bus      {13.4 19.4}
# SBUS is metal 2, 3 and 4 in parallel, about 0.9 Ohm from the refbus end to the
# last dummy, so the farthest cell's 160 ps tracking constant grows by under 1 ps
# with three cells open. COL carries only the 20 uA of the read, 0.25 mV over the
# whole row, and the drop is the same in the signal and the reference read.
set stack_y       {19.9 20.6}
set edge          [expr {-$pitch}]
set row_end       [expr {(1 + $active + $trailing) * $pitch}]
set cap_y         [expr {[lindex $stack_y 1] + 1.4 + $hold_side / 2}]
set plate         [list [expr {$cap_y - $hold_side / 2 - 0.2}] [expr {$cap_y + $hold_side / 2 + 0.2}]]

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# the generator takes the width of one finger
set switch_def   [device nfet_01v8 switch w [expr {$switch_w / $switch_nf}] l $switch_l nf $switch_nf viagl 100]
set follower_def [device pfet_01v8_lvt follower w $follower_w l $follower_l nf 1 topc 0 viagt 100]
set park_def     [device pfet_01v8_lvt park w $park_w l $follower_l nf 1 topc 0 viagt 100]
set mux_def      [device nfet_01v8 mux w $mux_w l $mux_l nf 1 topc 0 viagr 100]
set hold_def     [device cap_mim_m3_1 hold w $hold_side l $hold_side]
set refbus_def   [device nfet_01v8 refbus w $refbus_w l $refbus_l nf 1 topc 0 viagl 100]
set source_def   [device pfet_01v8 source w $source_w l $source_l nf $source_nf topc 0 viagt 100]

set sw  [finger_pair [expr {$switch_w / $switch_nf}] $switch_l]
set fol [terminals p $follower_w $follower_l]
set pk  [terminals p $park_w $follower_l]
set mx  [terminals n $mux_w $mux_l]
set rb  [terminals n $refbus_w $refbus_l]

load sample_array

# Column positions of the three devices, the hold tap and the strobe entry
set switch_x    3.0
set follower_x  7.0
set mux_x       11.5
set sbus_tap_x  1.65
set hold_tap_x  4.15
set vref_tap_x  5.0
set jog_y       {8.7 9.0}

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
proc sbus_tap {x0} {
    global sbus_tap_x jog_y sbus_bus
    rect m1 [expr {$x0 + $sbus_tap_x - 0.2}] [lindex $jog_y 0] [expr {$x0 + $sbus_tap_x + 0.2}] [expr {[lindex $sbus_bus 0] + 0.6}]
    via via1 [expr {$x0 + $sbus_tap_x}] [expr {[lindex $sbus_bus 0] + 0.35}]
}

# Refbus switch: gate from the bottom, SBUS on the left stripe, VREF on the
# right; returns where the VREF wire to the park follower's gate starts
proc refbus_switch {x0 sx sy gate} {
    global rb sbus_tap_x jog_y
    set pad [dict get $rb pad]
    set high [expr {$sy + [dict get $rb high]}]
    set in [dict get $rb inner]
    set out [dict get $rb outer]
    rect m1 [expr {$x0 + 0.2}] [expr {$sy - 0.15}] [expr {$sx - [lindex [dict get $rb side] 0]}] [expr {$sy + 0.15}]
    port_label $gate m1 [expr {$sx - 0.15}] 0 [expr {$sx + 0.15}] [expr {$sy + [lindex $pad 1]}]

    rect m1 [expr {$sx - $out}] $high [expr {$sx - $in}] [lindex $jog_y 1]
    rect m1 [expr {$x0 + $sbus_tap_x - 0.2}] [lindex $jog_y 0] [expr {$sx - $in}] [lindex $jog_y 1]
    sbus_tap $x0
    return [expr {$sx + $in}]
}

# Cell switch: strobe onto the first finger's contact at the bottom, SBUS on
# both outer stripes, hold on the shared middle one; returns where the hold
# wire to the follower gate starts
proc cell_switch {x0 sx sy kind gate hold_y} {
    global sw sbus_tap_x hold_tap_x jog_y stack_y cap_y
    set pitch [dict get $sw pitch]
    set half [dict get $sw half]
    set ring [dict get $sw ring]
    set pad [dict get $sw pad]
    set strap [dict get $sw strap]
    set gate_x [expr {$sx - $pitch / 2}]
    set jl [lindex $jog_y 0]
    set jh [lindex $jog_y 1]

    # guard ring onto the AVSS shield
    rect m1 [expr {$x0 + 0.2}] [expr {$sy - 0.15}] [expr {$sx - $ring}] [expr {$sy + 0.15}]

    # The second finger's own contact sits at the top among the SBUS straps, so
    # both gates are joined in poly under the first finger's contact, and the
    # top contact's pad is only grown to the minimum metal 1 area.
    rect poly [expr {$gate_x - 0.165}] [expr {$sy + [lindex $strap 0]}] [expr {$sx + $pitch / 2 + 0.075}] [expr {$sy + [lindex $strap 1]}]
    rect m1 [expr {$sx + $pitch / 2 - 0.145}] [expr {$sy - [lindex $pad 1]}] [expr {$sx + $pitch / 2 + 0.145}] [expr {$sy - [lindex $pad 1] + 0.34}]
    if {$kind eq "leading"} {
        rect m1 [expr {$sx - $ring - 0.23}] [expr {$sy + [lindex $pad 0]}] [expr {$gate_x + 0.145}] [expr {$sy + [lindex $pad 1]}]
    } else {
        port_label $gate m1 [expr {$gate_x - 0.145}] 0 [expr {$gate_x + 0.145}] [expr {$sy + [lindex $pad 1]}]
    }

    # SBUS: left stripe up to the jog, right stripe over the top contact in metal 2
    set left [expr {$sx - $pitch}]
    set right [expr {$sx + $pitch}]
    set riser [expr {$sy + $half - 0.4}]
    set jog_mid [expr {($jl + $jh) / 2}]
    rect m1 [expr {$left - 0.115}] [expr {$sy + $half}] [expr {$left + 0.115}] $jh
    rect m1 [expr {$x0 + $sbus_tap_x - 0.2}] $jl [expr {$right + 0.16}] $jh
    strap_via $right $riser
    strap_via $right $jog_mid 1
    rect m2 [expr {$right - 0.13}] $riser [expr {$right + 0.13}] $jog_mid
    if {$kind eq "leading"} {
        rect m1 [expr {$x0 + 0.2}] $jl [expr {$x0 + $sbus_tap_x}] $jh
    } else {
        sbus_tap $x0
    }

    # Hold: middle stripe across to the tap in metal 2, then up to the top plate
    set hx [expr {$x0 + $hold_tap_x}]
    set stack_mid [expr {([lindex $stack_y 0] + [lindex $stack_y 1]) / 2}]
    strap_via $sx $hold_y
    strap_via $hx $hold_y 1
    rect m2 [expr {$sx - 0.13}] [expr {$hold_y - 0.13}] [expr {$hx + 0.13}] [expr {$hold_y + 0.13}]
    rect m1 [expr {$hx - 0.15}] [expr {$hold_y - 0.13}] [expr {$hx + 0.15}] [lindex $stack_y 1]
    stack $hx $stack_mid via3
    rect m4 [expr {$hx - 0.3}] $stack_mid [expr {$hx + 0.3}] [expr {$cap_y - 5.5}]
    return [expr {$hx - 0.15}]
}

# ------------------------------------------------------------------------------
# One column: switch, follower, mux switch and hold capacitor
# ------------------------------------------------------------------------------
# kind is active, trailing (mux gate on AVSS), leading (every terminal tied, so
# that LVS drops it as a shorted dummy) or reference (refbus switch, park
# follower and park switch, with VREF in place of the hold node).
proc column {x0 kind gate mux} {
    global sw rb fol pk mx switch_def refbus_def follower_def park_def mux_def hold_def
    global switch_x follower_x mux_x sbus_tap_x hold_tap_x vref_tap_x jog_y
    global col_bus sbus_bus stack_y cap_y plate device_y pitch

    # the park follower is wider than a cell's, see the park sizing in the schematic
    set f $fol
    set follower $follower_def
    if {$kind eq "reference"} {
        set f $pk
        set follower $park_def
    }

    set sx [expr {$x0 + $switch_x}]
    set fx [expr {$x0 + $follower_x}]
    set mxx [expr {$x0 + $mux_x}]
    set sy [expr {$device_y - 0.3}]
    set fy $device_y
    set my $device_y
    if {$kind eq "reference"} {
        place $refbus_def $sx $sy
    } else {
        place $switch_def $sx $sy
        place $hold_def [expr {$x0 + $pitch / 2}] $cap_y
    }
    place $follower $fx $fy
    place $mux_def $mxx $my

    # AVSS shield on the column edge, tied to the capacitor plate
    rect m1 [expr {$x0 - 0.2}] 0 [expr {$x0 + 0.2}] [expr {[lindex $plate 0] + 1.0}]
    stack $x0 [expr {[lindex $plate 0] + 0.6}] via2

    # Switch, SBUS tap and hold node
    set fpad [dict get $f pad]
    if {$kind eq "reference"} {
        set gate_x [refbus_switch $x0 $sx $sy $gate]
        port_label VREF m1 [expr {$x0 + $vref_tap_x - 0.15}] 0 [expr {$x0 + $vref_tap_x + 0.15}] [expr {$fy + [lindex $fpad 1]}]
    } else {
        set hold_y [expr {$fy + ([lindex $fpad 0] + [lindex $fpad 1]) / 2}]
        set gate_x [cell_switch $x0 $sx $sy $kind $gate $hold_y]
    }
    if {$kind eq "leading"} {
        # top plate onto the AVSS strip beside it, follower gate onto COL
        rect m4 [expr {$x0 + $pitch / 2 + 5.0}] [expr {$cap_y - 3.0}] [expr {$x0 + $pitch / 2 + 6.7}] [expr {$cap_y + 3.0}]
        rect m1 [expr {$fx - [dict get $f outer]}] [expr {$fy + [lindex $fpad 0]}] [expr {$fx - 0.1}] [expr {$fy + [dict get $f low] + 0.3}]
    } else {
        rect m1 $gate_x [expr {$fy + [lindex $fpad 0]}] [expr {$fx + [dict get $f pad_x]}] [expr {$fy + [lindex $fpad 1]}]
    }

    # Follower: COL on the left stripe and the well ring, drain on the right
    set ftop [dict get $f top]
    set fhigh [expr {$fy + [dict get $f high]}]
    rect m1 [expr {$fx - [dict get $f outer]}] $fhigh [expr {$fx - [dict get $f inner]}] [expr {$fy + [lindex $ftop 1]}]
    rect m1 [expr {$fx - 0.45}] [expr {$fy + [lindex $ftop 0]}] [expr {$fx - 0.05}] [expr {[lindex $col_bus 0] + 0.6}]
    via via1 [expr {$fx - 0.25}] [expr {[lindex $col_bus 0] + 0.35}]
    if {$kind eq "leading"} {
        rect m1 [expr {$fx + [dict get $f inner]}] $fhigh [expr {$fx + [dict get $f outer]}] [expr {$fy + [lindex $ftop 1]}]
    } else {
        rect m1 [expr {$fx + [dict get $f inner]}] [expr {$my - 0.15}] [expr {$mxx - [dict get $mx inner]}] [expr {$my + 0.15}]
    }

    # Mux switch: gate from the bottom, source and ring on AVSS
    set mpad [dict get $mx pad]
    set mside [dict get $mx side]
    rect m1 [expr {$mxx + [dict get $mx inner]}] [expr {$my - 0.15}] [expr {$mxx + [lindex $mside 1]}] [expr {$my + 0.15}]
    rect m1 [expr {$mxx + [lindex $mside 0]}] [expr {$my - 0.15}] [expr {$x0 + $pitch - 0.2}] [expr {$my + 0.15}]
    if {$kind eq "active" || $kind eq "reference"} {
        port_label $mux m1 [expr {$mxx - 0.14}] 0 [expr {$mxx + 0.14}] [expr {$my + [lindex $mpad 1]}]
    } else {
        rect m1 [expr {$mxx - 0.145}] [expr {$my + [lindex $mpad 0]}] [expr {$mxx + [lindex $mside 1]}] [expr {$my + [lindex $mpad 1]}]
    }
    if {$kind eq "leading"} {
        rect m1 [expr {$mxx - [dict get $mx outer]}] [expr {$my + [dict get $mx low]}] [expr {$mxx + [dict get $mx outer]}] [expr {$my + [dict get $mx high]}]
    }
}

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------
column $edge reference REFBUS PARK
column 0 leading {} {}
for {set k 0} {$k < $active} {incr k} {
    column [expr {($k + 1) * $pitch}] active S$k MUX$k
}
for {set k 0} {$k < $trailing} {incr k} {
    column [expr {($active + 1 + $k) * $pitch}] trailing SD$k {}
}
rect m1 [expr {$row_end - 0.2}] 0 [expr {$row_end + 0.2}] [expr {[lindex $plate 0] + 1.0}]
stack $row_end [expr {[lindex $plate 0] + 0.6}] via2
port_label AVSS m1 [expr {$edge - 0.2}] 0 [expr {$edge + 0.2}] 0.4

# Bottom plates joined into one AVSS sheet, ends included
for {set k 0} {$k <= $active + $trailing + 1} {incr k} {
    set x [expr {$k * $pitch}]
    set left  [expr {$k == 0 ? $edge - 0.3 : $x - $pitch / 2 + 6.93}]
    set right [expr {$k == $active + $trailing + 1 ? $row_end + $pitch + 0.3 : $x + $pitch / 2 - 6.93}]
    rect m3 $left [lindex $plate 0] $right [lindex $plate 1]
}

# Buses along the row
rect m2 [expr {$edge - 0.3}] [lindex $col_bus 0] [expr {$row_end + $pitch}] [lindex $col_bus 1]
foreach layer {m2 m3 m4} {
    rect $layer [expr {$edge - 0.3}] [lindex $sbus_bus 0] [expr {$row_end + 0.3}] [lindex $sbus_bus 1]
}
foreach cut {via2 via3} {
    rect $cut [expr {$edge + 0.2}] [expr {[lindex $sbus_bus 0] + 0.5}] [expr {$row_end - 0.2}] [expr {[lindex $sbus_bus 1] - 0.5}]
}
port_label SBUS m2 [expr {$edge - 0.3}] [lindex $sbus_bus 0] [expr {$edge + 0.7}] [lindex $sbus_bus 1]

# ------------------------------------------------------------------------------
# Trailing end: COL source
# ------------------------------------------------------------------------------
set cx [expr {$row_end + $pitch / 2}]
set cy $device_y
place $source_def $cx $cy
set finger [expr {$source_l + 0.29}]
set first [expr {-($source_nf / 2.0) * $finger}]
set low [expr {$cy - $source_w / 2 + 0.18}]
set high [expr {$cy + $source_w / 2 + 0.18}]
set ring [expr {$source_w / 2 + 0.18 + 0.56}]
set span [expr {$source_nf * $finger / 2 - 0.145}]

# gate pads joined, VBP from the bottom
rect m1 [expr {$cx - $span}] [expr {$low - 0.435}] [expr {$cx + $span}] [expr {$low - 0.205}]
port_label VBP m1 [expr {$cx - 0.15}] 0 [expr {$cx + 0.15}] [expr {$low - 0.205}]

# sources (even stripes) into the AVDD ring, drains (odd stripes) onto COL in metal2
for {set n 0} {$n <= $source_nf} {incr n} {
    set x [expr {$cx + $first + $n * $finger}]
    if {$n % 2 == 0} {
        rect m1 [expr {$x - 0.115}] $high [expr {$x + 0.115}] [expr {$cy + $ring - 0.1}]
    } else {
        via via1 $x [expr {$cy + 0.2}]
    }
}
rect m2 [expr {$cx + $first + $finger - 0.25}] [expr {$cy - 0.05}] [expr {$cx + $first + ($source_nf - 1) * $finger + 0.25}] [expr {$cy + 0.45}]
rect m2 [expr {$cx - 0.3}] [expr {$cy - 0.05}] [expr {$cx + 0.3}] [lindex $col_bus 1]
port_label AVDD m1 [expr {$cx - 1.0}] [expr {$cy + $ring - 0.2}] [expr {$cx + 1.0}] [expr {$cy + $ring + 0.03}]
port_label COL m2 [expr {$row_end + $pitch - 1.0}] [lindex $col_bus 0] [expr {$row_end + $pitch}] [lindex $col_bus 1]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
file mkdir build/gds
gds write build/gds/sample_array.gds
quit -noprompt
