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

proc via2 {x y} { centred $x $y 0.14 0.14; sky130::via2_draw }
proc via3 {x y} { centred $x $y 0.16 0.16; sky130::via3_draw }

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
