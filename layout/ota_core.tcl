# ======================================================================
# ota_core.tcl  Magic layout of the OTA core and trim array
# ======================================================================

set output build/gds/ota_core.gds

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

source layout/draw.tcl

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

# Offsets below (2.415, 2.705 and the like) are where the generator puts
# the gate contacts and guard rings for these sizes.

set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt

device ota_core_pair   $plvt {w 10 l 1 nf 2 guard 1 topc 1 botc 1}
device ota_core_mirror $nlvt {w 3 l 2 nf 2 guard 1 topc 1 botc 1}
device ota_core_m5     $pfet {w 10 l 1 nf 4 guard 1 topc 1 botc 1}
device ota_core_m7     $pfet {w 10 l 1 nf 10 guard 1 topc 1 botc 1}
device ota_core_m6     $nlvt {w 6 l 2 nf 10 guard 1 topc 1 botc 1}
device ota_core_unit   $pfet {w 1 l 20 nf 1 guard 1 topc 1 botc 0}
device ota_core_steer  $plvt {w 1 l 0.35 nf 2 guard 1 topc 1 botc 1}
device ota_core_invp   $pfet {w 0.84 l 0.15 nf 1 guard 1 topc 1 botc 1}
device ota_core_invn   $nfet {w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 1}
device ota_core_dump   $nlvt {w 1.2 l 2 nf 1 guard 1 topc 1 botc 1}
device ota_core_cut    $nfet {w 4 l 0.5 nf 1 guard 1 topc 1 botc 1}
device ota_core_cc     sky130_fd_pr__cap_mim_m3_1 {w 31 l 31}

# The 0p35 generator takes any width, and w = 1 extracts as plain res_high_po.
device ota_core_rz     sky130_fd_pr__res_high_po_0p35 {w 1 l 4 guard 0}

load ota_core -silent

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# OTA column
set xo  25.0
set y6  5.0
set ym  12.1
set yp  22.2
set yq  37.4
set x5  [expr {$xo - 7.02}]
set x7  [expr {$xo + 3.15}]
set xcc [expr {$xo - 3.0}]
set ycc 63.0
set xrz [expr {$xo + 19.5}]
set yrz 55.0

# vertical links of the OTA
set xout  [expr {$xo - 21.0}]
set xinja [expr {$xo - 19.5}]
set xinjb [expr {$xo + 19.5}]
set xvss  [expr {$xo - 15.45}]
set xtail [expr {$xo - 5.73}]
set xtrim [expr {$xo + 21.0}]

# trim array and its drivers
set xa    106.6
set ya    66.4
set pitch_x 21.43
set pitch_y 2.31
set xs    54.6
set yst   14.5
set yinvp 6.75
set yinvn 3.0
set xdump [expr {$xs - 5.0}]
set xedge [expr {$xa + 2.5 * $pitch_x}]

# power-down inverter, cut switches and XPO
set xpd   [expr {$xs + 32.0}]
set xca   [expr {$xtrim + 0.395}]
set xcd   [expr {$xdump + 1.54}]
set ycut  5.5
set xpo   [expr {$xo - 18.4}]
set ypd   8.3
set ypdb  9.0
set ylink 10.0

# trim buses below the steering switches
set ybus(inj_t) 12.0
set ybus(dump)  11.0
set ybus(inj_b) 10.0

# unit drain buses between the switches and the array
set k 0
foreach net {dr dh d0 d1 d2 d3 d4 d5 vbpd} {
    set ybus($net) [expr {17.5 + $k}]
    incr k
}

# track offsets over each unit column
set k 0
foreach net {vbpd d5 d4 d3 d2 d1 d0 dh dr dh1} {
    set track($net) [expr {1.6 + 0.8 * $k}]
    incr k
}

# ----------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------

# ABBA, M1 outside and M2 inside, a dummy at each end, bodies on the tail
abba_pair ota_core_pair $xo $yp

hwire m2 [expr {$yp + 1.5}] $xinja [expr {$xo + 1.5 * 3.72 + 1.29}]
hwire m2 $yp [expr {$xo - 11.16}] [expr {$xo + 11.16}]
hwire m2 [expr {$yp - 1.5}] [expr {$xo - 0.5 * 3.72 - 1.29}] $xinjb
hwire m1 [expr {$yp + 6.73}] [expr {$xo - 19.0}] [expr {$xo + 1.5 * 3.72}] 0.4
hwire m2 [expr {$yp + 7.5}] [expr {$xo - 0.5 * 3.72}] [expr {$xo + 0.5 * 3.72}] 0.4

# ----------------------------------------------------------------------
# Mirror load
# ----------------------------------------------------------------------

# M3 on the outer pair, M4 inside, both gates on inj_a
set roles {dummy a b b a dummy}
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$xo + ($i - 2.5) * 5.72}]
    set role [lindex $roles $i]
    place ota_core_mirror $x $ym
    foreach sx [stripes $x 2 2] k {0 1 2} {
        if {$role eq "dummy" || $k == 1} {
            via1 $sx $ym
        } elseif {$role eq "a"} {
            via1 $sx [expr {$ym + 0.9}]
        } else {
            via1 $sx [expr {$ym - 0.9}]
        }
    }
    if {$role eq "dummy"} {
        rect m1 [expr {$x - 2.405}] [expr {$ym + 1.3}] [expr {$x + 2.405}] [expr {$ym + 1.99}]
    } else {
        rect m1 [expr {$x - 2.125}] [expr {$ym + 1.76}] [expr {$x + 2.125}] [expr {$ym + 1.99}]
        via1 [expr {$x - 1.145}] [expr {$ym + 1.875}]
        vwire m2 [expr {$x - 1.145}] [expr {$ym + 0.9}] [expr {$ym + 1.875}]
    }
}
for {set i 0} {$i <= 6} {incr i} {
    set x [expr {$xo + ($i - 3) * 5.72}]
    mcon $x $ym
    via1 $x $ym
}

hwire m2 [expr {$ym + 0.9}] $xinja $xtrim
hwire m2 $ym $xvss [expr {$xo + 17.16}]
hwire m2 [expr {$ym - 0.9}] [expr {$xo - 0.5 * 5.72 - 2.29}] $xinjb

# ----------------------------------------------------------------------
# Second stage, tail and compensation
# ----------------------------------------------------------------------

place ota_core_m6 $xo $y6
foreach sx [stripes $xo 10 2] k {0 1 2 3 4 5 6 7 8 9 10} {
    via1 $sx [expr {$k % 2 ? $y6 : $y6 + 1.5}]
}
foreach x [list [expr {$xo - 12.02}] [expr {$xo + 12.02}]] {
    mcon $x $y6
    via1 $x $y6
}
rect m1 [expr {$xo - 11.285}] [expr {$y6 + 3.16}] [expr {$xo + 11.285}] [expr {$y6 + 3.39}]
via1 [expr {$xo + 1.145}] [expr {$y6 + 3.275}]
vwire m2 [expr {$xo + 1.145}] [expr {$y6 + 3.275}] [expr {$ym - 0.9}]
hwire m2 [expr {$y6 + 1.5}] $xout [expr {$xo + 11.45}]
hwire m2 $y6 $xvss [expr {$xo + 12.02}]

place ota_core_m5 $x5 $yq
place ota_core_m7 $x7 $yq
foreach sx [stripes $x5 4 1] k {0 1 2 3 4} {
    via1 $sx [expr {$k % 2 ? $yq : $yq + 3.0}]
}
foreach sx [stripes $x7 10 1] k {0 1 2 3 4 5 6 7 8 9 10} {
    via1 $sx [expr {$k % 2 ? $yq : $yq - 3.0}]
}
foreach x [list [expr {$x5 - 3.15}] [expr {$x5 + 3.15}] [expr {$x7 + 7.02}]] {
    mcon $x $yq
    via1 $x $yq
}
rect m1 [expr {$x5 - 2.415}] [expr {$yq + 5.205}] [expr {$x7 + 6.285}] [expr {$yq + 5.435}]
hwire m2 $yq [expr {$x5 - 3.15}] [expr {$x7 + 8.52}]
hwire m2 [expr {$yq + 3.0}] [expr {$x5 - 2.58}] [expr {$x5 + 2.58}]
hwire m2 [expr {$yq - 3.0}] $xout [expr {$x7 + 6.45}]

place ota_core_cc $xcc $ycc
place ota_core_rz $xrz $yrz

# ----------------------------------------------------------------------
# OTA links
# ----------------------------------------------------------------------

# tail from M5 down to the pair
via2 $xtail $yp
via2 $xtail [expr {$yq + 3.0}]
vwire m3 $xtail $yp [expr {$yq + 3.0}] 0.4

# inj_a between pair and mirror
via2 $xinja [expr {$yp + 1.5}]
via2 $xinja [expr {$ym + 0.9}]
vwire m3 $xinja [expr {$ym + 0.9}] [expr {$yp + 1.5}] 0.4

# inj_b between pair, mirror, trim reference and Rz
via2 $xinjb [expr {$yp - 1.5}]
via2 $xinjb [expr {$ym - 0.9}]
vwire m3 $xinjb $ybus(inj_b) [expr {$yrz - 3.0}] 0.4
via1 $xrz [expr {$yrz - 3.0}]
via2 $xrz [expr {$yrz - 3.0}]

# cz from Rz over the capacitor to its top plate
stack $xrz [expr {$yrz + 3.0}]
vwire m4 $xrz [expr {$yrz + 3.0}] [expr {$ycc + 18.0}] 0.6
hwire m4 [expr {$ycc + 18.0}] $xcc $xrz 0.6
vwire m4 $xcc [expr {$ycc + 14.0}] [expr {$ycc + 18.0}] 0.6

# out from M6 and M7 to the bottom plate
via2 $xout [expr {$y6 + 1.5}]
via2 $xout [expr {$yq - 3.0}]
vwire m3 $xout [expr {$y6 + 1.5}] [expr {$ycc - 12.0}] 0.4
rect m3 [expr {$xout - 0.2}] [expr {$ycc - 12.5}] [expr {$xcc - 16.0}] [expr {$ycc - 11.5}]

# vss between M6 and the mirror
via2 $xvss $y6
via2 $xvss $ym
vwire m3 $xvss $y6 $ym 0.4

# ----------------------------------------------------------------------
# Trim array
# ----------------------------------------------------------------------

# Each bit's units, and the reference, sit in pairs mirrored through the
# array centre, so every group shares the centroid of bit 0 at the centre.
set groups {5 16 4 8 3 4 2 2 1 1 h 1 r 16}

# pairs interleaved with each group spread evenly along the sequence
set keys {}
foreach {group count} $groups {
    for {set k 0} {$k < $count} {incr k} {
        lappend keys [list [expr {($k + 0.5) / $count}] $group]
    }
}
set sequence {}
foreach key [lsort -real -index 0 $keys] {
    lappend sequence [lindex $key 1]
}

# Groups are dealt three to a row, each row shifted one column along.
# The half step is moved into the centre column, where its two units
# share the dh1 track.
set index [lsearch $sequence h]
set row   [expr {$index / 3 + 1}]
set swap  [expr {($row - 1) * 3 + (2 - $row) % 3}]
lset sequence $index [lindex $sequence $swap]
lset sequence $swap h

for {set index 0} {$index < 48} {incr index} {
    set row    [expr {$index / 3 + 1}]
    set column [expr {($index % 3 + $row - 1) % 3 - 1}]
    set group  [lindex $sequence $index]
    if {$group eq "h"} {
        set half_row $row
    }
    set cell($column,$row) $group
    set cell([expr {-$column}],[expr {-$row}]) $group
}
# The centre row holds bit 0 between the four upper units of the half step
# (one unit in series with five in parallel), which take the place of the
# centre row's spare and ring units.
set cell(0,0)  0
foreach column {-2 -1 1 2} {
    set cell($column,0) hu
}

array set drain {5 d5 4 d4 3 d3 2 d2 1 d1 0 d0 r dr}

proc unit_drain {xu yu net} {
    global track
    set xt [expr {$xu + $track($net)}]
    rect m1 [expr {$xu - 10.26}] [expr {$yu - 0.31}] $xt [expr {$yu - 0.05}]
    via1 $xt [expr {$yu - 0.18}]
}

proc tie_to_ring {xu yu side} {
    if {$side eq "source"} {
        rect li [expr {$xu + 10.06}] [expr {$yu - 0.6}] [expr {$xu + 10.8}] [expr {$yu + 0.24}]
    } else {
        rect li [expr {$xu - 10.8}] [expr {$yu - 0.6}] [expr {$xu - 10.06}] [expr {$yu + 0.24}]
    }
}

for {set row -17} {$row <= 17} {incr row} {
    for {set column -2} {$column <= 2} {incr column} {
        set xu [expr {$xa + $column * $pitch_x}]
        set yu [expr {$ya + $row * $pitch_y}]
        place ota_core_unit $xu $yu

        # ring and spare units: source, drain and gate on the vdd ring
        if {![info exists cell($column,$row)]} {
            tie_to_ring $xu $yu source
            tie_to_ring $xu $yu drain
            rect li [expr {$xu - 0.5}] [expr {$yu + 0.555}] [expr {$xu + 0.5}] [expr {$yu + 1.2}]
            continue
        }

        set group $cell($column,$row)
        via1 [expr {$xu + $track(vbpd)}] [expr {$yu + 0.64}]
        set nets [list vbpd]
        if {$group eq "hu"} {
            # upper unit of the half step in the centre row, onto dh1 and
            # vbpd through the row's m3 lines
            unit_drain $xu $yu dh1
            tie_to_ring $xu $yu source
            via2 [expr {$xu + $track(dh1)}] [expr {$yu - 0.18}]
            via2 [expr {$xu + $track(vbpd)}] [expr {$yu + 0.64}]
            continue
        } elseif {$group ne "h"} {
            unit_drain $xu $yu $drain($group)
            tie_to_ring $xu $yu source
            lappend nets $drain($group)
        } elseif {$row > 0} {
            # half step, upper unit from vdd to dh1
            unit_drain $xu $yu dh1
            tie_to_ring $xu $yu source
        } else {
            # half step, lower unit from dh1 to dh
            unit_drain $xu $yu dh
            set xt [expr {$xu + $track(dh1)}]
            rect m1 $xt [expr {$yu - 0.31}] [expr {$xu + 10.26}] [expr {$yu - 0.05}]
            via1 $xt [expr {$yu - 0.18}]
            lappend nets dh
        }
        foreach net $nets {
            if {![info exists top($column,$net)] || $top($column,$net) < $yu} {
                set top($column,$net) $yu
            }
        }
    }
}

# tracks down to the drain buses
foreach key [array names top] {
    lassign [split $key ,] column net
    set x [expr {$xa + $column * $pitch_x + $track($net)}]
    vwire m2 $x $ybus($net) [expr {$top($key) + 0.8}]
    via2 $x $ybus($net)
    lappend reach($net) $x
}
set xh [expr {$xa + $track(dh1)}]
vwire m2 $xh [expr {$ya - $half_row * $pitch_y}] [expr {$ya + $half_row * $pitch_y}]

# centre row: dh1 and vbpd on m3 across the five columns
via2 $xh [expr {$ya - 0.18}]
via2 [expr {$xa + $track(vbpd)}] [expr {$ya + 0.64}]
hwire m3 [expr {$ya - 0.18}] [expr {$xa - 2 * $pitch_x + $track(dh1)}] [expr {$xa + 2 * $pitch_x + $track(dh1)}]
hwire m3 [expr {$ya + 0.64}] [expr {$xa - 2 * $pitch_x + $track(vbpd)}] [expr {$xa + 2 * $pitch_x + $track(vbpd)}]

# vdd along the right edge of the array
for {set row -17} {$row <= 17} {incr row} {
    mcon $xedge [expr {$ya + $row * $pitch_y}]
}
vwire m1 $xedge [expr {$ya - 17 * $pitch_y - 0.4}] [expr {$ya + 17 * $pitch_y + 0.4}] 0.23
foreach row {-17 0 17} {
    via1 $xedge [expr {$ya + $row * $pitch_y}]
    via2 $xedge [expr {$ya + $row * $pitch_y}]
}

# ----------------------------------------------------------------------
# Steering switches, inverters and dump
# ----------------------------------------------------------------------

# Inverter under column x, its input on the right gate line up to y_in,
# its output on the left one up to y_out
proc inverter {x y_in y_out} {
    global yinvp yinvn
    set xi [expr {$x + 0.32}]
    place ota_core_invp $xi $yinvp
    place ota_core_invn $xi $yinvn
    vwire m1 $xi [expr {$yinvp + 0.7}] $y_in 0.2
    vwire m1 $xi [expr {$yinvn + 0.5}] [expr {$yinvp - 0.7}] 0.2
    vwire m1 [expr {$x - 0.32}] [expr {$yinvn - 0.15}] $y_out 0.2
    rect m1 [expr {$xi - 0.145}] [expr {$yinvn - 0.7}] [expr {$xi + 0.145}] [expr {$yinvn - 0.37}]
    foreach y [list $yinvp $yinvn] {
        rect m1 [expr {$x - 0.42}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        rect li [expr {$xi + 0.135}] [expr {$y - 0.15}] [expr {$xi + 0.875}] [expr {$y + 0.15}]
        mcon [expr {$xi + 0.79}] $y
        via1 [expr {$xi + 0.79}] $y
    }
}

set bits {5 4 3 2 1 0 h r}
set ports {code5 code4 code3 code2 code1 code0 half}
set j 0
foreach bit $bits {
    set x [expr {$xs + 4.0 * $j}]
    place ota_core_steer $x $yst
    mcon $x [expr {$yst + 1.33}] 0.3 0.085

    # The top gate contacts are left open, so they are grown to the m1 minimum area.
    rect m1 [expr {$x - 0.475}] [expr {$yst + 0.705}] [expr {$x - 0.165}] [expr {$yst + 1.0}]
    rect m1 [expr {$x + 0.165}] [expr {$yst + 0.705}] [expr {$x + 0.475}] [expr {$yst + 1.0}]
    set net [expr {$bit eq "h" ? "dh" : $drain($bit)}]

    via1 $x [expr {$yst + 0.2}]
    vwire m2 $x [expr {$yst + 0.2}] $ybus($net)
    via2 $x $ybus($net)
    lappend reach($net) $x

    set left [expr {$bit eq "r" ? "inj_b" : "inj_t"}]
    via1 [expr {$x - 0.64}] [expr {$yst - 0.2}]
    vwire m2 [expr {$x - 0.64}] [expr {$yst - 0.2}] $ybus($left)
    via2 [expr {$x - 0.64}] $ybus($left)
    lappend reach($left) [expr {$x - 0.64}]

    if {$bit eq "r"} {
        # spare finger of the reference switch, shorted onto dr
        via1 [expr {$x + 0.64}] [expr {$yst + 0.2}]
        hwire m2 [expr {$yst + 0.2}] $x [expr {$x + 0.64}] 0.36
        rect m1 [expr {$x + 0.40}] [expr {$yst + 0.705}] [expr {$x + 0.755}] [expr {$yst + 0.935}]
        rect m1 [expr {$x + 0.525}] [expr {$yst + 0.45}] [expr {$x + 0.755}] [expr {$yst + 0.935}]
        rect m1 [expr {$x + 0.165}] [expr {$yst - 1.0}] [expr {$x + 0.475}] [expr {$yst - 0.705}]
        vwire m1 [expr {$x - 0.32}] [expr {$yst - 0.75}] $ylink 0.2
        incr j
        continue
    }
    via1 [expr {$x + 0.64}] [expr {$yst - 0.2}]
    vwire m2 [expr {$x + 0.64}] [expr {$yst - 0.2}] $ybus(dump)
    via2 [expr {$x + 0.64}] $ybus(dump)
    lappend reach(dump) [expr {$x + 0.64}]

    # inverter below, code on the right gate line, its inverse on the left
    inverter $x [expr {$yst - 0.75}] [expr {$yst - 0.75}]
    pin [lindex $ports $j] m1 [expr {$x + 0.32}] [expr {$yinvp + 1.2}]
    incr j
}
set xlast [expr {$xs + 28.0}]
rect nwell [expr {$xs - 1.6}] [expr {$yst - 1.6}] [expr {$xlast + 1.6}] [expr {$yst + 1.6}]
rect nwell [expr {$xs - 0.8}] [expr {$yinvp - 1.55}] [expr {$xpd + 1.45}] [expr {$yinvp + 1.55}]
hwire m1 [expr {$yst + 1.33}] [expr {$xs - 0.5}] $xedge 0.23
via1 $xedge [expr {$yst + 1.33}]
via2 $xedge [expr {$yst + 1.33}]

# dump diode, its source down to XCD as dfoot
place ota_core_dump $xdump $yst
via1 [expr {$xdump - 1.145}] [expr {$yst - 0.2}]
vwire m2 [expr {$xdump - 1.145}] [expr {$yst - 0.2}] $ybus(dump)
via2 [expr {$xdump - 1.145}] $ybus(dump)
lappend reach(dump) [expr {$xdump - 1.145}]
rect m1 [expr {$xdump - 1.26}] [expr {$yst + 0.4}] [expr {$xdump - 0.5}] [expr {$yst + 0.99}]
via1 [expr {$xdump + 1.145}] [expr {$yst - 0.2}]
vwire m2 [expr {$xdump + 1.145}] [expr {$ycut + 1.0}] [expr {$yst - 0.2}]
mcon [expr {$xdump + 1.715}] $yst
via1 [expr {$xdump + 1.715}] $yst
vwire m2 [expr {$xdump + 1.715}] $yinvn $yst

# ----------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------

# pd inverter one column right of the reference switch, pd on to its gate
inverter $xpd $ylink $ypdb
hwire m1 $ylink [expr {$xlast - 0.32}] [expr {$xpd + 0.32}] 0.26

# XCA from inj_a (left) to inj_t (right), XCD from dfoot (left) to vss,
# bodies joined along the lower ring edges
place ota_core_cut $xca $ycut
place ota_core_cut $xcd $ycut
via1 [expr {$xca - 0.395}] [expr {$ycut + 1.0}]
vwire m2 [expr {$xca - 0.395}] [expr {$ycut + 1.0}] [expr {$ym + 0.9}]
via1 [expr {$xca + 0.395}] [expr {$ycut + 1.0}]
vwire m2 [expr {$xca + 0.395}] [expr {$ycut + 1.0}] $ybus(inj_t)
via2 [expr {$xca + 0.395}] $ybus(inj_t)
lappend reach(inj_t) [expr {$xca + 0.395}]
via1 [expr {$xcd - 0.395}] [expr {$ycut + 1.0}]
rect li [expr {$xcd + 0.31}] [expr {$ycut - 0.15}] [expr {$xcd + 1.05}] [expr {$ycut + 0.15}]
rect li [expr {$xca + 0.9}] [expr {$ycut - 2.87}] [expr {$xcd - 0.9}] [expr {$ycut - 2.7}]
mcon [expr {$xdump + 1.715}] [expr {$ycut - 2.785}] 0.3 0.085
via1 [expr {$xdump + 1.715}] [expr {$ycut - 2.785}]

# pdb on m3 under the trim buses, down to both cut gates
via1 [expr {$xpd - 0.32}] $ypdb
via2 [expr {$xpd - 0.32}] $ypdb
hwire m3 $ypdb [expr {$xcd + 1.06}] [expr {$xpd - 0.32}] 0.4
via2 [expr {$xcd + 1.06}] $ypdb
via1 [expr {$xcd + 1.06}] $ypdb
hwire m1 $ypdb $xca [expr {$xcd + 1.06}]
foreach x [list $xca $xcd] {
    vwire m1 $x [expr {$ycut + 2.2}] $ypdb 0.26
}

# XPO from out to vss beside M6, pd to its gate on m4 along the bottom
place ota_core_invn $xpo $y6
rect m1 [expr {$xpo - 0.74}] [expr {$y6 - 0.15}] [expr {$xpo - 0.22}] [expr {$y6 + 0.15}]
via1 [expr {$xpo - 0.64}] $y6
vwire m2 [expr {$xpo - 0.64}] $y6 [expr {$y6 + 1.5}]
rect m1 [expr {$xpo - 0.145}] [expr {$y6 - 0.7}] [expr {$xpo + 0.145}] [expr {$y6 - 0.37}]
rect li [expr {$xpo + 0.135}] [expr {$y6 - 0.15}] [expr {$xpo + 0.875}] [expr {$y6 + 0.15}]
mcon [expr {$xpo + 0.79}] $y6
via1 [expr {$xpo + 0.79}] $y6
hwire m2 $y6 [expr {$xpo + 0.79}] $xvss
vwire m1 $xpo [expr {$y6 + 0.5}] $ypd 0.26
stack $xpo $ypd
stack [expr {$xpd + 0.32}] $ypd
hwire m4 $ypd $xpo [expr {$xpd + 0.32}] 0.4

# ----------------------------------------------------------------------
# Trim buses and supplies
# ----------------------------------------------------------------------

lappend reach(inj_b) $xinjb
foreach net [array names reach] {
    set ends [lsort -real $reach($net)]
    hwire m3 $ybus($net) [lindex $ends 0] [lindex $ends end] 0.4
}

# vdd: spine on the array edge, rail under the inverters, m4 to the OTA
vwire m3 $xedge $yinvp [expr {$ya + 17 * $pitch_y}] 0.4
hwire m2 $yinvp [expr {$xs + 1.11}] $xedge
via2 $xedge $yinvp
stack [expr {$x7 + 8.52}] $yq
via3 $xedge $yq
hwire m4 $yq [expr {$x7 + 8.52}] $xedge 1.0

# vss: rail under the inverters, m4 back to the OTA
set xdrop [expr {$xedge + 2.0}]
hwire m2 $yinvn [expr {$xdump + 1.715}] $xdrop
via2 $xdrop $yinvn
via3 $xdrop $y6
vwire m3 $xdrop $yinvn $y6 0.4
via3 $xvss $y6
hwire m4 $y6 $xvss $xdrop 1.0

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

pin vdd   m2 [expr {$x5 - 2.0}] $yq
pin vss   m2 [expr {$xo - 13.0}] $y6
pin inp   m2 $xo [expr {$yp + 7.5}]
pin inn   m1 [expr {$xo - 18.5}] [expr {$yp + 6.73}]
pin out   m3 $xout [expr {$ycc - 20.0}]
pin vbp   m1 $xo [expr {$yq + 5.32}]
pin vbpd  m3 [expr {$xa - $pitch_x + $track(vbpd)}] $ybus(vbpd)
pin pd    m1 [expr {$xpd + 0.32}] [expr {$yinvp + 1.2}]

# ----------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------

select top cell
gds write $output
quit -noprompt
