# ======================================================================
# flip_hold.tcl  Magic layout of the flip-around hold network
# ======================================================================

set output build/gds/flip_hold.gds

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

source layout/draw.tcl
array set wire_width {h 0.4 v 0.2}

# column vias, since the kit's via1 widens m1 into the next column
proc via1 {x y} { via1_column $x $y }

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

# S_f is the boot switch cell as drawn, read back from its GDS.
gds read build/gds/boot_switch.gds

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

array set size {
    n4    {n 4    0.15}
    n2    {n 2    0.15}
    n1    {n 1    0.15}
    n042  {n 0.42 0.15}
    p084  {p 0.84 0.15}
}

foreach cell [array names size] {
    lassign $size($cell) kind w l
    set type [expr {$kind eq "p" ? $pfet : $nfet}]
    device flip_hold_$cell $type [list w $w l $l nf 1 guard 1 topc 1 botc 0]
}

device flip_hold_unit sky130_fd_pr__cap_mim_m3_1 {w 15.7 l 15.7}

# port and net positions of the boot switch, from its labels
load boot_switch -silent
foreach net {vdd vss vin a p1 gate top bottom control mid p1b release foot feed} {
    box values 0 0 0 0
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    set child($net) [list [magic::i2u [expr {($x1 + $x2) / 2}]] [magic::i2u [expr {($y1 + $y2) / 2}]]]
}
select top cell
lassign [box values] x1 y1 x2 y2
set child_top [magic::i2u $y2]

load flip_hold -silent

# ----------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------

# Ring bottoms on y = 0. x, vcm and vout leave downwards into a channel
# between the row and Cs, the clocks and supplies upwards, so that no
# clock wire runs beside x. A gate via sits in the gap on the right of its
# device or above its ring.
#   instance  cell   left   right  gate   gate via  tie
set groups {
    vss {
        sx        n4     vcm    x      p1e    right     none
        dummy     n2     x      x      p1eb   up        none
        sr        n1     x      vout   p1r    right     none
        invn      n042   p1eb   vss    p1e    right     right
    }
    vdd {
        invp      p084   p1eb   vdd    p1e    right     right
    }
}

set below {vout vcm x}
set gap   1.0
set split 0.34
set x     0.0
set stubs {}
set row_top 0.0

foreach {body devices} $groups {
    set first 1
    foreach {name cell left right gate side tie} $devices {
        lassign $size($cell) kind w l
        set o [outline $kind $w $l]
        dict with o {}
        if {$first} {
            set x [expr {$x + $half_w}]
            set start [expr {$x - $half_w}]
        } else {
            set x [expr {$x + $previous + $split + $half_w}]
        }
        set first 0
        set y $half_h
        place flip_hold_$cell $x $y
        set xd($name) $x
        set row_top [expr {max($row_top, 2 * $half_h)}]

        foreach s {-1 1} net [list $left $right] {
            set xs [expr {$x + $s * $stripe}]
            set top_end [expr {$y + $diff + $w / 2.0}]
            if {($s < 0 && $tie eq "left") || ($s > 0 && $tie eq "right")} {
                # tied to the ring, which meets its net above the stripe
                rect li $xs [expr {$y + $diff - 0.15}] [expr {$x + $s * $ring}] [expr {$y + $diff + 0.15}]
                set yr [expr {$y + $half_h - 0.085}]
                mcon $xs $yr 0.085 0.085
                via1 $xs $yr
                lappend stubs [list $body $xs $yr]
                continue
            }
            set vias {}
            for {set yv [expr {$top_end - 0.18}]} {$yv >= $top_end - $w + 0.18 - 1e-6} {set yv [expr {$yv - 0.6}]} {
                via1 $xs $yv
                lappend vias $yv
            }
            set yv [expr {$net in $below ? [lindex $vias 0] : [lindex $vias end]}]
            lappend stubs [list $net $xs $yv]
        }

        if {$side eq "up"} {
            set xg $x
            set yg [expr {$y + $half_h + 0.25}]
            rect m1 [expr {$x - $pad}] [expr {$y + $gate_y - 0.115}] [expr {$x + $pad}] $yg
        } else {
            set xg [expr {$x + $half_w + $split / 2}]
            set yg [expr {$y + $gate_y}]
            rect m1 [expr {$x - $pad}] [expr {$yg - 0.115}] [expr {$xg + 0.13}] [expr {$yg + 0.115}]
        }
        via1 $xg $yg
        lappend stubs [list $gate $xg $yg]
        set gate_via($name) [list $xg $yg]

        set previous $half_w
    }
    rect li $start 0 [expr {$x + $half_w}] 0.17
    set x [expr {$x + $half_w + 0.18 + $gap}]
}

# p1e carries on 1 um down the gap between the x columns of S_x and its
# dummy. This matches the coupling from p1eb to x at the dummy, which
# otherwise adds about 50 uV to the pedestal.
lassign $gate_via(sx) xg yg
vwire m2 $xg $yg [expr {$yg - 1.0}]

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# Cs centred under the dummy, its m3 plane 1.5 um from the x track
set xa $xd(dummy)
set track(vout) -0.8
set track(vcm)  -1.6
set track(x)    -2.4
set ya [expr {$track(x) - 0.2 - 1.5 - 16.5}]

set k 0
foreach net {p1eb p1e p1r vss vdd} {
    set track($net) [expr {$row_top + 0.8 + 0.8 * $k}]
    incr k
}

# S_f below Cs with its boot capacitor out beyond Cs, and its ports
# brought up the left side on m2
set dx [expr {$xa - 18.0 - [lindex $child(vin) 0]}]
set dy [expr {$ya - 16.5 - 1.5 - $child_top}]
set k 0
foreach net {a vin vss vdd p1} {
    set riser($net) [expr {$xa - 19.5 - 0.8 * $k}]
    incr k
}
set xedge [expr {$riser(p1) - 0.8}]

# ----------------------------------------------------------------------
# Hold capacitor
# ----------------------------------------------------------------------

# Four units about the centre of x, 1.2 um apart, the left pair mirrored so
# that the bottom plate contact strips face out. The bottom plates merge
# into one m3 plane on a, and the top plates meet in an m4 cross on x.
foreach {column row} {-1 -1  -1 1  1 -1  1 1} {
    set xu [expr {$xa + $column * 9.18}]
    set yu [expr {$ya + $row * 8.45}]
    place flip_hold_unit $xu $yu
    if {$column < 0} {
        sideways
    }
}
rect m3 [expr {$xa - 0.6}] [expr {$ya - 16.5}] [expr {$xa + 0.6}] [expr {$ya + 16.5}]
rect m3 [expr {$xa - 17.9}] [expr {$ya - 0.6}] [expr {$xa + 17.9}] [expr {$ya + 0.6}]
rect m4 [expr {$xa - 1.0}] [expr {$ya - 16.0}] [expr {$xa + 1.0}] [expr {$ya + 16.0}]
rect m4 [expr {$xa - 16.0}] [expr {$ya - 1.0}] [expr {$xa + 16.0}] [expr {$ya + 1.0}]

# x from the centre of the cross straight up to its track
vwire m4 $xa [expr {$ya + 16.0}] $track(x) 0.6
via3 $xa $track(x)

# ----------------------------------------------------------------------
# S_f
# ----------------------------------------------------------------------

place boot_switch $dx $dy
identify xflip

foreach net {a vin vss vdd p1} {
    lassign $child($net) xp yp
    set xp [expr {$xp + $dx}]
    set yp [expr {$yp + $dy}]
    hwire m3 $yp $xp $riser($net)
    if {$net ne "p1"} {
        via2 $riser($net) $yp
    }
    set port($net) $yp
}

# a joins the plane at its lower left corner
set ya_join [expr {$ya - 15.5}]
vwire m2 $riser(a) $port(a) $ya_join
via2 $riser(a) $ya_join
hwire m3 $ya_join $riser(a) [expr {$xa - 17.5}]

foreach {net to} {vin vout vss vss vdd vdd} {
    vwire m2 $riser($net) $port($net) $track($to)
    via2 $riser($net) $track($to)
    lappend stubs [list $to $riser($net) $track($to)]
}

# ----------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------

foreach stub $stubs {
    lassign $stub net xs ys
    if {![info exists low($net)]} {
        set low($net)  $xs
        set high($net) $xs
    }
    set low($net)  [expr {min($low($net), $xs)}]
    set high($net) [expr {max($high($net), $xs)}]
    if {$ys != $track($net)} {
        vwire m2 $xs $ys $track($net)
        via2 $xs $track($net)
    }
}
foreach net {vcm p1e p1r} {
    set low($net) $xedge
}
foreach net [array names low] {
    hwire m3 $track($net) $low($net) $high($net)
}

# ----------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------

foreach net {vdd vss vcm p1e p1r} {
    pin $net m3 $low($net) $track($net)
}
pin vout m3 $riser(vin) $track(vout)
pin x    m3 $xa $track(x)
pin p1eb m3 $high(p1eb) $track(p1eb)
pin a    m3 [expr {$xa - 17.5}] $ya_join
pin p2   m3 $riser(p1) $port(p1)

# nets inside S_f, named as in the flat netlist
foreach net {gate bottom control mid p1b release foot feed top} {
    lassign $child($net) xp yp
    pin xflip_$net [expr {$net eq "top" ? "m4" : "m3"}] [expr {$xp + $dx}] [expr {$yp + $dy}]
}

# ----------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------

select top cell
gds write $output
quit -noprompt
