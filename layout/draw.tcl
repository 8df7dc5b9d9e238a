# ======================================================================
# draw.tcl  Drawing procedures shared by the layout scripts
# ======================================================================

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred {x y half_x half_y} {
    box values [grid [expr {$x - $half_x}]]um [grid [expr {$y - $half_y}]]um \
        [grid [expr {$x + $half_x}]]um [grid [expr {$y + $half_y}]]um
}

proc mcon {x y {half_x 0.085} {half_y 0.3}} { centred $x $y $half_x $half_y; sky130::mcon_draw }
proc via1 {x y} { centred $x $y 0.13 0.13; sky130::via1_draw }
proc via2 {x y} { centred $x $y 0.14 0.14; sky130::via2_draw }
proc via3 {x y} { centred $x $y 0.16 0.16; sky130::via3_draw }

# The kit's via1 widens m1 sideways, which shorts the contact columns of a
# 0.15 um device, so this one stretches both metals along y instead.
proc via1_column {x y} {
    centred $x $y 0.13 0.13
    paint via1
    centred $x $y 0.13 0.18
    paint m1
    paint m2
}

# Default wire widths, which a script may set before it draws
array set wire_width {h 0.36 v 0.26}

proc hwire {layer y x1 x2 {width {}}} {
    if {$width eq ""} {
        set width $::wire_width(h)
    }
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - 0.13}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.13}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width {}}} {
    if {$width eq ""} {
        set width $::wire_width(v)
    }
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc pin {name layer x y} {
    centred $x $y 0.05 0.05
    label $name c $layer
}

# Every device is one kit-generated cell, centred on its own origin.
proc device {cell type params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
}

# Source/drain contact columns of a generated MOS, drain first
proc stripes {x nf l} {
    set pitch [expr {$l + 0.29}]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend list [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $list
}

# Where the generator puts the guard ring, diffusion, gate contact and
# contact columns of a one-finger MOS with its gate contact on top
proc outline {kind w l} {
    set n [expr {$kind eq "n"}]
    dict create \
        half_h [expr {$w / 2.0 + ($n ? 0.715 : 0.74)}] \
        half_w [expr {0.875 + ($l - 0.15) / 2.0}] \
        ring   [expr {0.79 + ($l - 0.15) / 2.0}] \
        diff   [expr {$n ? -0.155 : -0.18}] \
        gate_y [expr {$w / 2.0 + ($n ? 0.12 : 0.14)}] \
        stripe [expr {$l / 2.0 + 0.145}] \
        pad    [expr {$l > 0.15 ? 0.23 : 0.145}]
}

# An ABBA pair in 2-finger cells of 10/1 um centred on xc, a dummy at each
# end, bodies on the common source: A's outer drains at y + 1.5, B's at
# y - 1.5, sources at y, A's gates on m1 at y + 6.73, B's on m2 at y + 7.5
proc abba_pair {cell xc y} {
    set roles {dummy a b b a dummy}
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$xc + ($i - 2.5) * 3.72}]
        set role [lindex $roles $i]
        place $cell $x $y
        foreach sx [stripes $x 2 1] k {0 1 2} {
            if {$role eq "dummy" || $k == 1} {
                via1 $sx $y
            } elseif {$role eq "a"} {
                via1 $sx [expr {$y + 1.5}]
            } else {
                via1 $sx [expr {$y - 1.5}]
            }
        }
        if {$role eq "dummy"} {
            rect m1 [expr {$x - 1.405}] [expr {$y + 4.8}] [expr {$x + 1.405}] [expr {$y + 5.435}]
        } else {
            rect m1 [expr {$x - 1.125}] [expr {$y + 5.205}] [expr {$x + 1.125}] [expr {$y + 5.435}]
        }
        if {$role eq "a"} {
            vwire m1 $x [expr {$y + 5.3}] [expr {$y + 6.73}] 0.4
        } elseif {$role eq "b"} {
            via1 $x [expr {$y + 5.32}]
            vwire m2 $x [expr {$y + 5.32}] [expr {$y + 7.5}]
        }
    }
    for {set i 0} {$i <= 6} {incr i} {
        set x [expr {$xc + ($i - 3) * 3.72}]
        mcon $x $y
        via1 $x $y
    }
}
