# ======================================================================
# decant_hold_analog.tcl  Magic layout of the analog macro
# ======================================================================

set output build/gds/decant_hold_analog.gds
set lef    build/lef/decant_hold_analog.lef

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

source layout/draw.tcl
array set wire_width {h 0.4 v 0.4}

# An array of cuts: Magic fills a contact area larger than one cut with
# as many cuts as fit, and the area itself carries both metals.
array set via_layers {
    via1 {m1 m2}
    via2 {m2 m3}
    via3 {m3 m4}
    via4 {m4 m5}
}
proc cut {via x1 y1 x2 y2} {
    lassign $::via_layers($via) lower upper
    rect $lower [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $upper [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $via $x1 $y1 $x2 $y2
}

proc via4 {x y} { centred $x $y 0.59 0.59; sky130::via4_draw }

# Vias from one metal to another on a point
proc stack {x y from to} {
    set order {m1 m2 m3 m4 m5}
    set vias  {via1_column via2 via3 via4}
    set low  [lsearch $order $from]
    set high [lsearch $order $to]
    for {set k $low} {$k < $high} {incr k} {
        [lindex $vias $k] $x $y
    }
    if {$low < 2 && $high > 2} {
        centred $x $y 0.3 0.3
        paint m3
    }
}

# A wire through a list of points on one layer, square ends
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc substrate_strip {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::subconn_draw
    rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    if {$x2 - $x1 > $y2 - $y1} {
        box values [grid [expr {$x1 + 0.2}]]um [grid $y1]um [grid [expr {$x2 - 0.2}]]um [grid $y2]um
    } else {
        box values [grid $x1]um [grid [expr {$y1 + 0.2}]]um [grid $x2]um [grid [expr {$y2 - 0.2}]]um
    }
    paint mcon
}

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

# flip_hold's GDS holds the boot_switch cell too
foreach block {flip_hold ota_core bias latch} {
    gds read build/gds/$block.gds
}
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

load decant_hold_analog -silent

# Each block by its own origin; a mirrored block counts x leftwards
proc put {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# The x route runs straight at y_x from flip_hold's x track to the OTA's
# inverting input. Every other block is placed off it: S_in beside
# flip_hold with its a port on flip_hold's a, ota_core with inn on y_x,
# bias with vbpd on the OTA's vbpd, the latch under the OTA.
set y_x      72.0
set xf       103.0
set yf       [expr {$y_x + 2.4}]
set xo       [expr {$xf + 24.2}]
set yo       [expr {$y_x - 28.93}]
set xb       [expr {$xo + 164.86}]
set yb       [expr {$yo + 25.5 - 32.72}]
set xin      [expr {$xf - 20.665 - 11.0 - 1.045}]
set yin      [expr {$yf - 36.1 - 1.6}]
set xl       [expr {$xo + 27.0 + 15.605}]
set yl       17.0
set top      156.0
set right    [expr {$xb + 137.7 + 6.0}]

put flip_hold $xf  $yf
put boot_switch $xin $yin h
put ota_core  $xo  $yo
put bias      $xb  $yb
put latch     $xl  $yl h

# block-local points to macro points
proc at_f {x y} { list [expr {$::xf + $x}] [expr {$::yf + $y}] }
proc at_o {x y} { list [expr {$::xo + $x}] [expr {$::yo + $y}] }
proc at_b {x y} { list [expr {$::xb + $x}] [expr {$::yb + $y}] }
proc at_i {x y} { list [expr {$::xin - $x}] [expr {$::yin + $y}] }
proc at_l {x y} { list [expr {$::xl - $x}] [expr {$::yl + $y}] }

# ----------------------------------------------------------------------
# Buffer row
# ----------------------------------------------------------------------

# Each kit buffer sits with a tap cell on its left, its output under the
# switch or code bit that it drives. Its input runs down to the logic edge.
set row_y 2.0
set buffers {}
proc buffer {name output_x} {
    set x0 [expr {$output_x - 0.46 - 1.23}]
    put sky130_fd_sc_hd__tapvpwrvgnd_1 $x0 $::row_y
    put sky130_fd_sc_hd__buf_2 [expr {$x0 + 0.46}] $::row_y
    set xa [expr {$x0 + 0.46 + 0.26}]
    set xx [expr {$x0 + 0.46 + 1.23}]
    set y  [expr {$::row_y + 1.17}]
    mcon $xa $y 0.085 0.085
    mcon $xx $y 0.085 0.085
    via1_column $xa $y
    via1_column $xx $y
    lappend ::buffers $name $xa $xx $y
    return [list $xa $xx $y]
}

# Buffers, left to right: the phases of flip_hold on the far west, S_in's
# and S_f's below the gap between them, the strobe under the latch's
# clock, the code bits under the OTA's code pins.
set east_in  [expr {$xin + 1.045}]
set west_f   [expr {$xf - 20.665}]
set x_g1     [expr {$east_in + 1.2}]
set x_g2     [expr {$x_g1 + 2.3}]
set x_vin    [expr {$east_in + 5.3}]
set x_vddin  [expr {$east_in + 7.0}]
set x_vcmin  [expr {$east_in + 9.0}]
set x_p1e    3.59
set x_p1r    [expr {$x_p1e + 2.3}]

lassign [at_l 3.6 6.5]    x_strobe y_clock
lassign [at_l 13.025 1.2] x_cmp y_cmp
set x_pd   [expr {$xo + 86.925}]
set x_done 220.0
set x_keep 222.3

set logic {}
foreach {name net output_x} [list \
        p1e  lp1e    $x_p1e \
        p1r  lp1r    $x_p1r \
        p1   lp1     $x_g1 \
        p2   lp2     $x_g2 \
        strb lstrobe $x_strobe \
        c5   l5      [expr {$xo + 54.925}] \
        c4   l4      [expr {$xo + 58.925}] \
        c3   l3      [expr {$xo + 62.925}] \
        c2   l2      [expr {$xo + 66.925}] \
        c1   l1      [expr {$xo + 70.925}] \
        c0   l0      [expr {$xo + 74.925}] \
        hf   lhalf   [expr {$xo + 78.925}] \
        pd   lpd     $x_pd \
        done ldone   $x_done \
        retain lretain   $x_keep] {
    lassign [buffer $name $output_x] xa xx y
    vwire m2 $xa 0 $y 0.3
    lappend logic $net $xa
    set out($name) [list $xx $y]
}
set row_left  [expr {$x_p1e - 1.69 - 1.0}]
set row_right [expr {$x_keep + 2.0}]

# rails across the gaps between buffers
hwire m1 $row_y [expr {$row_left + 1.0}] [expr {$row_right - 1.0}] 0.48
hwire m1 [expr {$row_y + 2.72}] [expr {$row_left + 1.0}] [expr {$row_right - 1.0}] 0.48

# ----------------------------------------------------------------------
# Substrate ring and supply straps
# ----------------------------------------------------------------------

set ring_low  0.45
set ring_high 6.3
substrate_strip $row_left $ring_low $row_right [expr {$ring_low + 0.4}]
substrate_strip $row_left $ring_high $row_right [expr {$ring_high + 0.4}]
substrate_strip $row_left $ring_low [expr {$row_left + 0.4}] [expr {$ring_high + 0.4}]
substrate_strip [expr {$row_right - 0.4}] $ring_low $row_right [expr {$ring_high + 0.4}]

# ring to the ground rail at both ends
foreach x [list [expr {$row_left + 0.2}] [expr {$row_right - 0.2}]] {
    vwire m1 $x $ring_low [expr {$row_y + 0.2}] 0.4
    hwire m1 $row_y $x [expr {$x + ($x < 100 ? 1.0 : -1.0)}] 0.48
}

# Straps along the logic edge; the upper one is vss, so every vdd tap
# from above steps down to m3 to pass under it.
set vdd_strap {8.5 10.5}
set vss_strap {11.5 13.5}
rect m4 0.3 [lindex $vdd_strap 0] [expr {$right - 0.3}] [lindex $vdd_strap 1]
rect m4 0.3 [lindex $vss_strap 0] [expr {$right - 0.3}] [lindex $vss_strap 1]
set y_vdd 9.5
set y_vss 12.5

proc to_vdd_strap {x y_from {width 0.6}} {
    cut via3 [expr {$x - $width / 2}] [expr {$y_from - 0.3}] [expr {$x + $width / 2}] [expr {$y_from + 0.3}]
    rect m3 [expr {$x - $width / 2}] $::y_vdd [expr {$x + $width / 2}] $y_from
    cut via3 [expr {$x - $width / 2}] [expr {$::y_vdd - 0.3}] [expr {$x + $width / 2}] [expr {$::y_vdd + 0.3}]
}

# buffer rails to the straps between the cells
foreach x [list [expr {$row_left + 1.5}] [expr {$x_g2 + 1.5}] [expr {$x_strobe + 4.2}] [expr {$x_done - 2.5}]] {
    via1_column $x [expr {$row_y + 2.72}]
    via2 $x [expr {$row_y + 2.72}]
    vwire m3 $x [expr {$row_y + 2.72}] $y_vdd 0.3
    via3 $x $y_vdd
    set xg [expr {$x + 0.9}]
    via1_column $xg $row_y
    via2 $xg $row_y
    vwire m3 $xg $row_y $y_vss 0.3
    via3 $xg $y_vss
}

# vdd along the top edge, joined to the logic edge's strap on the east side
set top_strap [list 152.5 $top]
set x_vddf [lindex [at_f -18.7 9.43] 0]
rect m4 [expr {$x_vddf - 0.5}] [lindex $top_strap 0] [expr {$right - 0.3}] [lindex $top_strap 1]
rect m4 [expr {$right - 3.3}] 15.5 [expr {$right - 1.3}] [lindex $top_strap 1]
cut via3 [expr {$right - 3.2}] 15.6 [expr {$right - 1.4}] 16.4
rect m3 [expr {$right - 3.2}] $y_vdd [expr {$right - 1.4}] 16.4
cut via3 [expr {$right - 3.2}] [expr {$y_vdd - 0.4}] [expr {$right - 1.4}] [expr {$y_vdd + 0.4}]

# Ground plate on m5 over S_in, flip_hold and the x route, so that no
# chip net above couples to x or Cs. A tongue reaches the OTA's ground bus.
set plate [list 7.0 15.5 [expr {$xo + 3.5}] 86.5]
rect m5 {*}$plate
lassign [at_o 2.0 2.5] tx1 ty1
lassign [at_o 10.0 7.5] tx2 ty2
rect m5 [expr {$xo + 3.0}] $ty1 $tx2 $ty2
foreach x {20.0 40.0 60.0} {
    rect m4 [expr {$x - 0.7}] [lindex $vss_strap 0] [expr {$x + 0.7}] 17.1
    via4 $x 16.4
}

# ----------------------------------------------------------------------
# S_in and the gap to flip_hold
# ----------------------------------------------------------------------

# S_in's ports face the gap: p1 0.8, a 1.6, vss 2.4, vin 3.2, vdd 4.0
lassign [at_i 0 0.8] - y_p1
lassign [at_i 0 1.6] - y_a
lassign [at_i 0 2.4] - y_vssin
lassign [at_i 0 3.2] - y_vin
lassign [at_i 0 4.0] - y_vddin
set port_end [expr {$east_in - 0.35}]

# a straight across to flip_hold's capacitor plane
lassign [at_f -16.5 -36.1] xa_f ya_f
hwire m3 $y_a $port_end $xa_f
set a_mid [expr {($port_end + $xa_f) / 2}]

# p1 from its buffer, below a
lassign $out(p1) xx yy
vwire m2 $xx $yy $y_p1 0.3
via2 $xx $y_p1
hwire m3 $y_p1 $port_end $xx

# p2 from its buffer to S_f's gate port, below a
lassign [at_f -19.735 -45.2] xp2_f yp2_f
lassign $out(p2) xx yy
vwire m2 $xx $yy $yp2_f 0.3
via2 $xx $yp2_f
hwire m3 $yp2_f $xx [expr {$xp2_f + 0.3}]

# vin out to the analog edge
hwire m3 $y_vin $port_end $x_vin
via2 $x_vin $y_vin
vwire m2 $x_vin $y_vin $top 0.3

# S_in's ground to the plate, its supply down to the strap
via3 [expr {$east_in - 0.3}] $y_vssin
rect m4 [expr {$east_in - 0.5}] [expr {$y_vssin - 0.2}] [expr {$east_in + 1.5}] [expr {$y_vssin + 0.2}]
via4 [expr {$east_in + 0.9}] [expr {$y_vssin - 0.5}]
via3 [expr {$east_in - 0.3}] $y_vddin
hwire m4 $y_vddin [expr {$east_in - 0.3}] $x_vddin
vwire m4 $x_vddin 15.0 $y_vddin 0.6
to_vdd_strap $x_vddin 15.2

# ----------------------------------------------------------------------
# flip_hold's west edge
# ----------------------------------------------------------------------

# p1e and p1r come up the far west and over S_in on m4 to their tracks
foreach {name x_riser y_track} [list p1e $x_p1e 7.03 p1r $x_p1r 7.83] {
    lassign [at_f -20.3 $y_track] xt yt
    lassign $out($name) xx yy
    vwire m2 $xx $yy $yt 0.3
    stack $xx $yt m2 m4
    hwire m4 $yt $xx $xt 0.3
    via3 $xt $yt
}

# Where the phases pass over vin and vcm, a ground plate on m3 lies between.
lassign [at_f -20.3 7.03] - y_p1e
lassign [at_f -20.3 7.83] - y_p1r
lassign [at_f -18.0 8.63] x_vssf y_vssf
rect m3 [expr {$x_vin - 1.0}] [expr {$y_p1e - 0.55}] [expr {$west_f - 1.0}] [expr {$y_vssf + 0.2}]
rect m3 [expr {$x_vin - 1.0}] [expr {$y_vssf - 0.2}] [expr {$x_vssf + 0.6}] [expr {$y_vssf + 0.2}]

# flip_hold's ground to the plate, its supply up to the top strap
lassign [at_f -5.0 8.63] xs ys
stack $xs $ys m3 m5
lassign [at_f -18.7 9.43] xs ys
via3 $xs $ys
vwire m4 $xs $ys [lindex $top_strap 1] 1.0

# vcm from the trunk to flip_hold's S_x
set y_trunk 133.0
lassign [at_f -20.5 -1.6] xv yv
stack $x_vcmin $y_trunk m2 m5
vwire m2 $x_vcmin $yv $y_trunk 0.3
via2 $x_vcmin $yv
hwire m3 $yv $x_vcmin [expr {$xv + 0.3}]

# ----------------------------------------------------------------------
# x, vout and vcm between flip_hold and the OTA
# ----------------------------------------------------------------------

# x leaves flip_hold's track on m2 and runs straight into the OTA's
# inverting input, between ground lines on m2, over a ground plate on m1
# and under one on m3.
lassign [at_f 5.8 -2.4] x_xs y_xs
lassign [at_o 6.2 28.93] x_xe y_xe
hwire m3 $y_x [lindex [at_f 4.9 0] 0] $x_xs
via2 $x_xs $y_x
hwire m2 $y_x $x_xs $x_xe 0.3
via1_column $x_xe $y_x

set shield_west [expr {$x_xs + 0.8}]
set shield_east [lindex [at_o 5.0 0] 0]
foreach dy {-0.75 0.75} {
    hwire m2 [expr {$y_x + $dy}] $shield_west $shield_east 0.3
    foreach x [list [expr {$shield_west + 0.2}] [lindex [at_o 3.0 0] 0]] {
        via1_column $x [expr {$y_x + $dy}]
        if {$dy > 0} {
            via2 $x [expr {$y_x + $dy}]
        }
    }
}
rect m1 $shield_west [expr {$y_x - 1.0}] [lindex [at_o 5.3 0] 0] [expr {$y_x + 1.0}]
rect m3 [expr {$shield_west - 0.1}] [expr {$y_x - 0.5}] [lindex [at_o 3.5 0] 0] [expr {$y_x + 1.1}]
stack [expr {$xf + 15.0}] [expr {$y_x + 0.45}] m3 m5

# vout straight from flip_hold's track to the OTA's output column, on
# the far side of the upper ground line
lassign [at_f 5.3 -0.8] x_vo y_vo
hwire m3 $y_vo $x_vo [lindex [at_o 4.2 0] 0]

# vcm enters the OTA's non-inverting input on m4 from the trunk
lassign [at_o 25.0 29.7] x_inp y_inp
set x_vcmgap [expr {$xf + 24.4}]
stack $x_inp $y_inp m2 m4
hwire m4 $y_inp $x_vcmgap $x_inp
vwire m4 $x_vcmgap $y_inp $y_trunk 0.6
via4 $x_vcmgap $y_trunk

# ----------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------

# vout down the OTA's output column and over to the latch's inn, vcm
# down from the OTA's inp and over to its inp, vcm above vout
lassign [at_o 4.0 6.5] x_out y_out
lassign [at_l 9.76 20.645] x_inn y_in
lassign [at_l 6.04 20.645] x_lp -
set y_vout_run 40.0
set y_vcm_run  41.5
vwire m3 $x_out $y_vout_run $y_out 0.4
hwire m3 $y_vout_run $x_out $x_inn
via2 $x_inn $y_vout_run
vwire m2 $x_inn $y_in $y_vout_run 0.3
via1_column $x_inn $y_in
vwire m3 $x_inp $y_vcm_run $y_inp 0.3
hwire m3 $y_vcm_run $x_inp $x_lp
via2 $x_lp $y_vcm_run
vwire m2 $x_lp $y_in $y_vcm_run 0.3
via1_column $x_lp $y_in

# The clock's m1 column takes a via inside its own width; m2 steps over
# to a clear spot for the strobe's m3.
lassign [at_l 2.37 6.5] x_clk -
box values [grid [expr {$x_clk - 0.13}]]um [grid [expr {$y_clock - 0.13}]]um [grid [expr {$x_clk + 0.13}]]um [grid [expr {$y_clock + 0.13}]]um
paint via1
rect m2 [expr {$x_clk - 0.13}] [expr {$y_clock - 0.18}] [expr {$x_clk + 0.13}] [expr {$y_clock + 0.18}]
hwire m2 $y_clock $x_strobe $x_clk 0.3
via2 $x_strobe $y_clock
lassign $out(strb) xx yy
vwire m2 $xx $yy 7.5 0.3
via2 $xx 7.5
vwire m3 $xx 7.5 $y_clock 0.3

# q from the foot of its column straight down to the logic edge
lassign [at_l 13.14 1.0] qx1 qy1
lassign [at_l 12.91 1.5] qx2 qy2
rect m1 $qx1 $qy1 $qx2 $qy2
via1_column $x_cmp $y_cmp
via2 $x_cmp $y_cmp
vwire m3 $x_cmp 0 $y_cmp 0.3

# supplies: the m2 rails down to the vdd strap, ground down on m3
foreach local {0.9 14.9} {
    lassign [at_l $local 0.5] xr yr
    vwire m2 $xr $y_vdd $yr 0.4
    stack $xr $y_vdd m2 m4
}
lassign [at_l 2.7 8.71] xg yg
via1_column $xg $yg
via2 $xg $yg
vwire m3 $xg $y_vss $yg 0.3
via3 $xg $y_vss

# ----------------------------------------------------------------------
# OTA core
# ----------------------------------------------------------------------

# code bits straight up from their buffers; pd onto the core's own stack
lassign $out(pd) xx yy
lassign [at_o 0 8.3] - yc
vwire m2 $xx $yy 7.5 0.3
via2 $xx 7.5
vwire m3 $xx 7.5 $yc 0.3
foreach name {c5 c4 c3 c2 c1 c0 hf} {
    lassign $out($name) xx yy
    lassign [at_o 0 7.95] - yc
    vwire m2 $xx $yy 7.5 0.3
    via2 $xx 7.5
    vwire m3 $xx 7.5 $yc 0.3
    via2 $xx $yc
    via1_column $xx $yc
}

# ground bus to the plate's tongue
lassign [at_o 5.9 4.5] gx1 gy1
lassign [at_o 9.5 5.5] gx2 gy2
rect m4 $gx1 $gy1 $gx2 $gy2
via4 {*}[at_o 7.3 5.0]

# Supply: an array of vias on the OTA column's vdd line, then m4 up the
# west margin to the top strap, widened wherever the core leaves room
foreach {from to} {15.0 18.4 19.9 36.0} {
    lassign [at_o $from 37.22] vx1 vy1
    lassign [at_o $to 37.58] vx2 vy2
    cut via2 $vx1 $vy1 $vx2 $vy2
    rect m3 $vx1 [lindex [at_o 0 37.0] 1] $vx2 [lindex [at_o 0 37.8] 1]
    cut via3 $vx1 [lindex [at_o 0 37.1] 1] $vx2 [lindex [at_o 0 37.7] 1]
}
rect m4 {*}[at_o 4.3 37.0] {*}[at_o 36.6 37.8]
rect m4 {*}[at_o 4.3 37.0] {*}[at_o 14.0 47.2]
rect m4 {*}[at_o 4.3 37.0] {*}[at_o 5.5 82.0]
rect m4 [lindex [at_o 4.3 0] 0] [lindex [at_o 0 81.7] 1] [lindex [at_o 20.0 0] 0] [lindex $top_strap 1]

# vbpd from the OTA's trim line across to the bias block's unit diodes
lassign [at_o 129.0 25.5] x1 y1
lassign [at_b 13.1 32.72] x2 y2
via3 $x1 $y1
hwire m4 $y1 $x1 $x2
stack $x2 $y2 m2 m4

# vbp on m5 from the bias block's filtered vbp to the OTA column
lassign [at_b 83.5 34.5] x1 y1
lassign [at_o 25.0 42.72] x2 y2
via4 $x1 $y1
path m5 1.6 [list $x1 $y1 $x1 $y2 $x2 $y2]
stack $x2 $y2 m1 m5

# ----------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------

# vcm trunk on m5 to the bias block's divider riser
lassign [at_b 95.0 72.2] x1 y1
lassign [at_b 114.0 72.2] x2 y2
path m5 1.6 [list $x_vcmin $y_trunk $x1 $y_trunk]
via4 $x1 $y_trunk
vwire m4 $x1 $y1 $y_trunk 0.6
hwire m4 $y1 $x1 $x2
via3 $x2 $y2

# ibias along m2 past the bias block's east edge, then up on m5
lassign [at_b 100.735 41.98] x_ib y_ib
lassign [at_b 138.8 41.98] x_ibr -
via1_column $x_ib $y_ib
hwire m2 $y_ib $x_ib $x_ibr 0.3
stack $x_ibr $y_ib m2 m5
vwire m5 $x_ibr [expr {$y_ib - 0.8}] $top 1.6
set x_ib $x_ibr

# supply bus up to the top strap, ground column down to the strap
rect m4 {*}[at_b 26.0 62.5] [lindex [at_b 34.0 0] 0] [lindex $top_strap 1]
rect m3 {*}[at_b 86.5 0.0] [lindex [at_b 87.5 0] 0] [lindex $vss_strap 0]
rect m3 [lindex [at_b 86.5 0] 0] [lindex $vss_strap 0] [lindex [at_b 87.5 0] 0] [lindex [at_b 0 1.0] 1]
cut via3 [lindex [at_b 86.6 0] 0] [expr {$y_vss - 0.4}] [lindex [at_b 87.4 0] 0] [expr {$y_vss + 0.4}]

# pd and retain east under the OTA to the bias block's bottom edge
set y_pd_run   16.0
set y_keep_run 18.0
lassign [at_b 33.5 -1.2] x_pdb y_pdb
lassign [at_b 29.5 -1.2] x_keepb -
lassign $out(pd) xx yy
via2 $xx $y_pd_run
hwire m2 $y_pd_run $xx $x_pdb 0.3
vwire m2 $x_pdb $y_pd_run $y_pdb 0.3
lassign $out(retain) xx yy
vwire m2 $xx $yy 7.5 0.3
via2 $xx 7.5
vwire m3 $xx 7.5 $y_keep_run 0.3
via2 $xx $y_keep_run
hwire m2 $y_keep_run $xx $x_keepb 0.3
vwire m2 $x_keepb $y_keep_run $y_pdb 0.3

# ----------------------------------------------------------------------
# Corners of the abstract
# ----------------------------------------------------------------------

# Magic's abstract obstructs each layer over the extent of that layer's
# own shapes, so every routing layer gets a supply piece at two opposite
# corners: vss on the ring and vdd on the strap at the bottom left, vdd on
# the top strap at the top right. The chip then routes over no part of
# the macro.
rect li 0.3 0.3 1.3 6.75
rect m1 0.3 0.3 1.3 6.75
box values [grid 0.4]um [grid 0.4]um [grid 0.8]um [grid 6.6]um
paint mcon
via1_column 0.6 3.5
via2 0.6 3.5
rect m2 0.3 0.3 0.9 6.75
rect m3 0.3 0.3 0.9 6.75
rect m4 0.3 0.3 1.9 [lindex $vdd_strap 1]
via4 1.1 4.0
rect m5 0.3 0.3 1.9 10.7

set cx [expr {$right - 1.1}]
set cy [expr {$top - 0.8}]
stack $cx $cy m1 m5
box values [grid [expr {$cx - 0.3}]]um [grid [expr {$cy - 0.3}]]um [grid [expr {$cx + 0.3}]]um [grid [expr {$cy + 0.3}]]um
paint mcon
foreach layer {li m1 m2 m3} {
    rect $layer [expr {$cx - 0.5}] [expr {$cy - 0.5}] [expr {$right - 0.3}] $top
}
rect m5 [expr {$right - 1.9}] [expr {$top - 2.6}] [expr {$right - 0.3}] $top

# ----------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------

proc port_label {name layer x y use class} {
    centred $x $y 0.1 0.1
    label $name c $layer
    port make
    port use $use
    port class $class
}

foreach {net xa} $logic {
    port_label $net m2 $xa 0.15 signal input
}
port_label done m2 [lindex $out(done) 0] 0.15 signal output
vwire m2 [lindex $out(done) 0] 0 [lindex $out(done) 1] 0.3
port_label cmp  m3 $x_cmp 0.15 signal output
port_label vin  m2 $x_vin [expr {$top - 0.15}] signal input
vwire m3 $x_out [lindex [at_o 0 50.0] 1] $top 0.4
port_label vout m3 $x_out [expr {$top - 0.15}] signal output
rect m5 [expr {$xf - 11.0 - 0.8}] $y_trunk [expr {$xf - 11.0 + 0.8}] $top
port_label vcm  m5 [expr {$xf - 11.0}] [expr {$top - 0.3}] signal input
port_label ibias m5 $x_ib [expr {$top - 0.3}] signal input
# Supply pins: the top strap above the OTA's and the bias block's supply
# columns, and both ends of the logic edge's straps
foreach x [list [lindex [at_o 12.0 0] 0] [lindex [at_b 30.0 0] 0]] {
    port_label vdd m4 $x [expr {$top - 0.3}] power inout
}
port_label vdd  m4 0.5 $y_vdd power inout
port_label vdd  m4 [expr {$right - 0.5}] $y_vdd power inout
port_label vss  m4 0.5 $y_vss ground inout
port_label vss  m4 [expr {$right - 0.5}] $y_vss ground inout

foreach {name layer x y} [list \
        c5 m3 [lindex $out(c5) 0] 7.5 c4 m3 [lindex $out(c4) 0] 7.5 \
        c3 m3 [lindex $out(c3) 0] 7.5 c2 m3 [lindex $out(c2) 0] 7.5 \
        c1 m3 [lindex $out(c1) 0] 7.5 c0 m3 [lindex $out(c0) 0] 7.5 \
        hf m3 [lindex $out(hf) 0] 7.5 \
        g1 m3 [lindex $out(p1) 0] $y_p1 g2 m3 [lindex $out(p2) 0] $yp2_f \
        g1e m4 [lindex $out(p1e) 0] $y_p1e g1r m4 [lindex $out(p1r) 0] $y_p1r \
        strobe m3 $x_strobe 8.0 a m3 $a_mid $y_a x m2 [expr {($x_xs + $x_xe) / 2}] $y_x] {
    centred $x $y 0.05 0.05
    label $name c $layer
}

# ----------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------

select top cell
gds write $output
lef write $lef -hide
quit -noprompt
