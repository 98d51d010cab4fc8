# ==============================================================================
# draw.tcl  Drawing primitives shared by the layout scripts
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via of the given cut layer centred on x y, with both metals around it
proc via {cut x y} {
    array set size  {via1 0.26 via2 0.28 via3 0.32}
    array set lower {via1 m1 via2 m2 via3 m3}
    array set upper {via1 m2 via2 m3 via3 m4}
    pad $lower($cut) $x $y 0.25
    pad $upper($cut) $x $y 0.25
    pad $cut $x $y [expr {$size($cut) / 2}]
}

proc stack {x y top} {
    foreach cut {via1 via2 via3} {
        via $cut $x $y
        if {$cut eq $top} break
    }
}

set port_index 0
proc port_label {name layer x1 y1 x2 y2} {
    global port_index
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr port_index]
}

# Generate one device in a scratch cell and return its definition
proc device {kind name args} {
    load scratch
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    return [instance list celldef $name]
}

proc place {def x y} {
    getcell $def child 0 0 parent [um $x] [um $y]
}

# Terminal positions of a one-finger device with its gate contact at the bottom,
# relative to its origin, as the kit's generator draws them
proc terminals {polarity w l} {
    set offset [expr {$polarity eq "n" ? 0.155 : 0.18}]
    set low    [expr {-$w / 2 + $offset}]
    set ring   [expr {$w / 2 + $offset + 0.56}]
    set pad_lo [expr {$polarity eq "n" ? 0.39 : 0.435}]
    set pad_hi [expr {$polarity eq "n" ? 0.16 : 0.205}]
    return [dict create \
        inner   [expr {$l / 2 + 0.03}] \
        outer   [expr {$l / 2 + 0.26}] \
        low     $low \
        high    [expr {$w / 2 + $offset}] \
        pad     [list [expr {$low - $pad_lo}] [expr {$low - $pad_hi}]] \
        pad_x   [expr {max(0.145, $l / 2 - 0.02)}] \
        side    [list [expr {$l / 2 + 0.6}] [expr {$l / 2 + 0.83}]] \
        top     [list [expr {$ring - 0.2}] [expr {$ring + 0.03}]]]
}

# Terminal positions of a two-finger device, relative to its origin. Below
# 0.26 um of length the kit's generator alternates the gate contacts, the first
# finger's at the bottom and the second's at the top. The cell switch is routed
# for exactly two fingers, so switch_nf cannot change without its routing.
proc finger_pair {w l} {
    set pitch [expr {$l + 0.33}]
    return [dict create \
        pitch   $pitch \
        half    [expr {$w / 2}] \
        pad     [list [expr {-$w / 2 - 0.39}] [expr {-$w / 2 - 0.16}]] \
        strap   [list [expr {-$w / 2 - 0.44}] [expr {-$w / 2 - 0.11}]] \
        ring    [expr {$pitch + 0.455}]]
}

# Via1 with the narrow landing that fits on a 0.23 um stripe, its longer side
# along y, or along x when across is set
proc strap_via {x y {across 0}} {
    set along [expr {$across ? 0.13 : 0.16}]
    set cross [expr {$across ? 0.16 : 0.13}]
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $cross}] [expr {$y - $along}] [expr {$x + $cross}] [expr {$y + $along}]
    }
    pad via1 $x $y 0.13
}
