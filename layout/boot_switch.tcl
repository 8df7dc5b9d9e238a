# ======================================================================
# boot_switch.tcl  Magic layout of the bootstrapped sampling switch
# ======================================================================

set output build/gds/boot_switch.gds

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

source layout/draw.tcl
array set wire_width {h 0.4 v 0.2}

# column vias, since the kit's via1 widens m1 into the next column
proc via1 {x y} { via1_column $x $y }

# m1 up to m4 where no m3 wire passes, with m3 enough for its minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    centred $x $y 0.25 0.25
    paint m3
    via3 $x $y
}

# ----------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8

array set size {
    n10   {n 10   0.15}
    n3    {n 3    0.15}
    n2    {n 2    0.15}
    n1    {n 1    0.15}
    n042  {n 0.42 0.15}
    nlong {n 0.42 0.5}
    nlvt  {n 0.5  0.15}
    p2    {p 2    0.15}
    p1    {p 1    0.15}
    p042  {p 0.42 0.15}
    plong {p 0.42 0.5}
}

foreach cell [array names size] {
    lassign $size($cell) kind w l
    set type [expr {$kind eq "p" ? $pfet : ($cell eq "nlvt" ? $nlvt : $nfet)}]
    device boot_switch_$cell $type [list w $w l $l nf 1 guard 1 topc 1 botc 0]
}

device boot_switch_cboot sky130_fd_pr__cap_mim_m3_1 {w 15.7 l 15.7}

load boot_switch -silent

# ----------------------------------------------------------------------
# Device row
# ----------------------------------------------------------------------

# One row, ring tops on y = 0, the routing channel above. The rings of a
# group sit 0.34 um apart, joined by li along their tops, and each gap
# carries the gate via of the device on its left. A stripe marked in the
# last column is tied to the ring by li.
#   instance  cell   left     right    gate     tie
set groups {
    vdd {
        invp    p2     p1b      vdd      p1       right
        off     p1     control  vdd      p1       right
        relpa   p042   release  feed     p1       none
        relpw   plong  feed     vdd      vss      right
        relpb   p1     release  vdd      mid      right
    }
    vss {
        invn    n1     p1b      vss      p1       right
        relnf   n042   foot     vss      p1b      right
        relnb   n042   foot     vss      mid      right
        relna   n042   foot     release  p1       none
        dis     nlong  mid      vss      p1b      right
        bot     n3     bottom   vss      release  right
        start   n1     control  bottom   p1       none
        guard   n2     mid      gate     vdd      none
        lift    n042   mid      vdd      gate     none
        follow  n1     control  bottom   gate     none
        in      nlvt   bottom   vin      gate     none
        s       n10    vin      a        gate     none
    }
    top {
        top     p2     vdd      top      gate     right
        gate    p2     top      gate     control  left
    }
}

# between a well and the next group's ring, the well 0.18 um past its ring
set gap    1.0
set split  0.34
set x      0.0
set stubs  {}

foreach {body devices} $groups {
    set first 1
    foreach {name cell left right gate tie} $devices {
        lassign $size($cell) kind w l
        set o [outline $kind $w $l]
        dict with o {}
        if {$first} {
            set x [expr {$x + $half_w}]
            set start [expr {$x - $half_w}]
        } else {
            set x [expr {$x + $previous + $split + $half_w}]
        }
        set y [expr {-$half_h}]
        place boot_switch_$cell $x $y
        set xd($name) $x
        set yd($name) $y

        # ring to its net from the group's left side
        if {$first && $body ne "top"} {
            mcon [expr {$x - $ring}] [expr {$y + $gate_y}]
            via1 [expr {$x - $ring}] [expr {$y + $gate_y}]
            lappend stubs [list $body [expr {$x - $ring}] [expr {$y + $gate_y}]]
        }
        set first 0

        # contact columns, several vias on a tall one
        foreach side {-1 1} net [list $left $right] {
            set xs [expr {$x + $side * $stripe}]
            set top_end [expr {$y + $diff + $w / 2.0}]
            if {($side < 0 && $tie eq "left") || ($side > 0 && $tie eq "right")} {
                rect li $xs [expr {$y + $diff - 0.15}] [expr {$x + $side * $ring}] [expr {$y + $diff + 0.15}]
                continue
            }
            for {set yv [expr {$top_end - 0.18}]} {$yv >= $top_end - $w + 0.18 - 1e-6} {set yv [expr {$yv - 0.6}]} {
                via1 $xs $yv
                set lowest $yv
            }
            lappend stubs [list $net $xs $lowest]
        }

        # gate contact out to the gap on the right
        set xg [expr {$x + $half_w + $split / 2}]
        rect m1 [expr {$x - $pad}] [expr {$y + $gate_y - 0.115}] [expr {$xg + 0.13}] [expr {$y + $gate_y + 0.115}]
        via1 $xg [expr {$y + $gate_y}]
        lappend stubs [list $gate $xg [expr {$y + $gate_y}]]

        set previous $half_w
    }
    rect li $start -0.17 [expr {$x + $half_w}] 0
    set x [expr {$x + $half_w + 0.18 + $gap}]
}

# ----------------------------------------------------------------------
# Boot capacitor
# ----------------------------------------------------------------------

# The top plate is reached on m4 straight from the ring of its well and
# stays out of the channel, away from the bottom plate.
set xring [expr {$xd(gate) + [dict get [outline p 2 0.15] ring]}]
set yring [expr {$yd(gate) - 0.6}]
mcon $xring $yring
stack $xring $yring

# The plate keeps 1.5 um from other m3, beyond the MIM spacing rules.
set xc [expr {$xg + 0.19 + 1.5 + 8.78}]
set yc -0.65
place boot_switch_cboot $xc $yc
hwire m4 $yring $xring [expr {$xc - 8.0}] 0.6
set plate [expr {$xc - 8.78}]

# ----------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------

set ports {vdd vss vin a p1}
set xleft [expr {[lindex [lindex $stubs 0] 1] - 1.0}]

foreach stub $stubs {
    lassign $stub net xs
    if {![info exists low($net)]} {
        set low($net)  $xs
        set high($net) $xs
    }
    set low($net)  [expr {min($low($net), $xs)}]
    set high($net) [expr {max($high($net), $xs)}]
}
foreach net $ports {
    set low($net) $xleft
}
set high(bottom) [expr {$plate + 0.5}]

# Left-edge track assignment from the row upwards. The gate goes first, on
# the lowest track, because its wiring capacitance comes off the boot voltage.
set order [lsort -real -index 1 [lmap net [array names low] {list $net $low($net)}]]
set order [linsert [lsearch -all -inline -not -index 0 $order gate] 0 [list gate $low(gate)]]
set taken {}
foreach item $order {
    lassign $item net left
    set k 0
    while {1} {
        set free 1
        foreach span [lindex $taken $k] {
            lassign $span from to
            if {$left < $to + 1.0 && $high($net) > $from - 1.0} {
                set free 0
            }
        }
        if {$free} {
            break
        }
        incr k
    }
    while {[llength $taken] <= $k} {
        lappend taken {}
    }
    lset taken $k [concat [lindex $taken $k] [list [list $left $high($net)]]]
    set track($net) [expr {0.8 + 0.8 * $k}]
}

foreach stub $stubs {
    lassign $stub net xs ys
    vwire m2 $xs $ys $track($net)
    via2 $xs $track($net)
}
foreach net [array names track] {
    hwire m3 $track($net) $low($net) $high($net)
}

# ----------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------

foreach net $ports {
    pin $net m3 $xleft $track($net)
}
foreach net {gate bottom control mid p1b release foot feed} {
    pin $net m3 $high($net) $track($net)
}
pin top m4 [expr {$xring + 1.0}] $yring

# ----------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------

select top cell
gds write $output
quit -noprompt
