# ======================================================================
# latch.tcl  Magic layout of the StrongARM latch
# ======================================================================

set output build/gds/latch.gds

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

source layout/draw.tcl
array set wire_width {h 0.26 v 0.26}

proc mcon {x y {half_x 0.3} {half_y 0.085}} { centred $x $y $half_x $half_y; sky130::mcon_draw }

# li from source contact columns across to the guard ring between them
proc tie {x1 x2 y1 y2} {
    rect li [expr {min($x1, $x2) - 0.085}] $y1 [expr {max($x1, $x2) + 0.085}] $y2
}

# A dummy is shorted to its ring by li over the whole cell.
proc dummy {x y half_x half_y} {
    rect li [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# x on side s (-1 left, +1 right) of the symmetry axis
proc at {s offset} {
    return [expr {$::xo + $s * $offset}]
}

# ----------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------

set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8

# Guard rings lie on the cell outlines, so neighbours share them. Where
# two cells of different height share a side, or two rows share a ring,
# one of them leaves its ring contacts out there, since contacts of two
# cells that nearly coincide break the contact spacing.
device latch_pair   $plvt {w 4 l 1 nf 2 guard 1 topc 1 botc 0}
device latch_cross  $plvt {w 2 l 0.35 nf 1 guard 1 topc 0 botc 1 gtc 0}
device latch_tail   $pfet {w 1 l 2 nf 1 guard 1 topc 1 botc 1 glc 0 gtc 0 gbc 0}
device latch_nreset $nfet {w 1 l 0.15 nf 1 guard 1 topc 1 botc 0}
device latch_ngate  $nfet {w 1 l 0.15 nf 1 guard 1 topc 0 botc 1}
device latch_ninv   $nfet {w 0.42 l 0.15 nf 1 guard 1 topc 0 botc 1 glc 0 grc 0}
device latch_pgate  $pfet {w 1 l 0.15 nf 1 guard 1 topc 1 botc 0}
device latch_pinv   $pfet {w 0.84 l 0.15 nf 1 guard 1 topc 1 botc 0 glc 0 grc 0}
device latch_pdrive $pfet {w 2 l 0.15 nf 1 guard 1 topc 1 botc 0 glc 0 grc 0}

load latch -silent

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# symmetry axis and logic columns
set xo 7.9
set col(inv)      0.79
set col(gate)     2.37
set col(feedback) 3.95
set col(end)      5.53

# logic p row, bottom ring at yo
set yo     0.5
set ypg    [expr {$yo + 1.155}]
set ypi    [expr {$yo + 1.075}]
set ypd    [expr {$yo + 1.655}]

# logic tracks between the p and n rows
set ytrack(clkb)  [expr {$yo + 3.45}]
set ytrack(state) [expr {$yo + 4.0}]
set ytrack(qbar)  [expr {$yo + 4.55}]
set ytrack(inv)   [expr {$yo + 5.1}]
set ytrack(out)   [expr {$yo + 5.65}]

# logic n row under the comparator n row, sharing the vss ring
set yng    [expr {$yo + 7.08}]
set yni    [expr {$yo + 7.37}]
set yvss   [expr {$yo + 8.21}]
set ync    [expr {$yo + 9.34}]

# crossing tracks between the n and p rows of the comparator, with a
# quiet track on either side
set yshield(vss) [expr {$ync + 1.2}]
set ycross(outn) [expr {$ync + 1.7}]
set ycross(outp) [expr {$ync + 2.2}]
set yshield(vdd) [expr {$ync + 2.7}]

# regeneration row with the tail on the axis, then the input pair row
set ycc    [expr {$ync + 4.355}]
set yjoin  [expr {$ycc + 1.655}]
set ytail  [expr {$yjoin - 1.715}]
set ypair  [expr {$yjoin + 2.655}]
set ytop   [expr {$ypair + 2.655}]
set ysum   [expr {$ypair - 1.5}]

set xtrunk 7.0

# ----------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------

# XM1 left and XM2 right, dummies outside. The outer contact columns
# are the sources, the centre column the drain.
foreach s {-1 1} gate {inp inn} {
    set x [at $s 1.86]
    place latch_pair $x $ypair
    place latch_pair [at $s 5.58] $ypair
    dummy [at $s 5.58] $ypair 1.86 2.655

    rect m1 [expr {$x - 1.125}] [expr {$ypair + 2.025}] [expr {$x + 1.125}] [expr {$ypair + 2.255}]
    pin $gate m1 $x [expr {$ypair + 2.14}]

    foreach offset {0.57 3.15} {
        via1 [at $s $offset] $ysum
    }
}
via1 $xo $ysum
hwire m2 $ysum [at -1 3.15] [at 1 3.15]
pin tail m2 [at -1 2.5] $ysum

# ----------------------------------------------------------------------
# Regeneration pfets and tail
# ----------------------------------------------------------------------

# The tail is turned a quarter, so that its drain faces the pair on the
# axis and its gate contacts face both sides alike. A single-finger tail
# beside the row put 0.03 fF more of clkb on dp than on dn, which showed
# as 0.25 mV of offset.
place latch_tail $xo $ytail 90
vwire m1 $xo [expr {$ytail + 1.145}] $ysum 0.23
rect li [expr {$xo - 0.3}] [expr {$ytail - 1.8}] [expr {$xo + 0.3}] [expr {$ytail - 1.15}]

# XM3 left and XM4 right, sources inside, drains outside, gates below
foreach s {-1 1} net {dp dn} {
    place latch_cross [at $s 2.22] $ycc
    place latch_cross [at $s 4.0] $ycc
    dummy [at $s 4.0] $ycc 0.89 1.655

    # The dummy gate contacts lead nowhere, so they are grown to the m1
    # minimum area.
    rect m1 [at $s 3.75] [expr {$ycc - 1.255}] [at $s 4.25] [expr {$ycc - 1.025}]

    # pair drain straight down to the regeneration source
    rect m1 [at $s 1.745] [expr {$ycc + 1.18}] [at $s 2.015] [expr {$ypair - 2.18}]
    pin $net m1 [at $s 1.88] [expr {$yjoin + 0.3}]
    via1 [at $s 1.86] $yjoin
}

# ----------------------------------------------------------------------
# Regeneration nfets and precharge
# ----------------------------------------------------------------------

# Left to right: XMrdp, dummy, XM5, XMroutn, XMroutp, XM6, dummy, XMrdn.
# XM5 and XM6 sit under XM3 and XM4 with their drains outside.
foreach s {-1 1} {
    foreach offset {0.79 2.37 3.95 5.53} {
        place latch_nreset [at $s $offset] $ync
    }
    dummy [at $s 3.95] $ync 0.79 1.13
    rect m1 [at $s 3.70] [expr {$ync + 0.505}] [at $s 4.20] [expr {$ync + 0.735}]
    tie [at $s 2.15] [at $s 1.01] [expr {$ync - 0.55}] [expr {$ync + 0.25}]
    tie [at $s 5.75] [at $s 6.32] [expr {$ync - 0.55}] [expr {$ync + 0.25}]
}

# ----------------------------------------------------------------------
# Cross-coupling
# ----------------------------------------------------------------------

# gates straight down, drains on m2 crossing to the other side's gates
foreach s {-1 1} net {outn outp} other {outp outn} {
    rect m1 [at $s 2.065] [expr {$ync + 0.505}] [at $s 2.515] [expr {$ycc - 1.025}]
    rect m1 [at $s 1.72] [expr {$ycross($other) - 0.13}] [at $s 2.2] [expr {$ycross($other) + 0.13}]

    via1 [at $s 2.54] [expr {$ycc - 0.4}]
    via1 [at $s 2.59] [expr {$ync - 0.34}]
    via1 [at $s 0.57] [expr {$ync - 0.34}]
    vwire m2 [at $s 2.6] $ytrack(out) [expr {$ycc - 0.4}]
    hwire m2 [expr {$ync - 0.34}] [at $s 2.6] [at $s 0.57]
    pin $net m2 [at $s 2.6] [expr {$yvss + 0.6}]

    hwire m2 $ycross($net) [at $s 2.6] [at [expr {-$s}] 1.9]
    via1 [at [expr {-$s}] 1.9] $ycross($net)

    hwire m2 $ytrack(out) [at $s 2.6] [at $s 0.85]
    via1 [at $s 0.85] $ytrack(out)

    # dp or dn out to its precharge device
    hwire m2 $yjoin [at $s 1.86] [at $s 5.31]
    vwire m2 [at $s 5.31] [expr {$ync - 0.34}] $yjoin
    via1 [at $s 5.31] [expr {$ync - 0.34}]
}

# Magic gave the upper crossing track 0.03 fF to the tail that the lower
# one did not see, which showed as about 0.1 mV of offset. Supply tracks
# at equal distance above and below make the two crossings alike.
hwire m2 $yshield(vss) [at -1 2.2] [at 1 2.2]
via1 $xo $yshield(vss)
mcon $xo [expr {$ync + 1.13}]
hwire m2 $yshield(vdd) [at -1 2.2] [at 1 2.2]
via1 $xo $yshield(vdd)
mcon $xo [expr {$ytail - 1.715}]

# ----------------------------------------------------------------------
# Output logic
# ----------------------------------------------------------------------

# Columns outward from the axis: output inverter, NAND input gate, NAND
# feedback gate, clock inverter (left) or q buffer (right). Gates face
# the tracks between the rows. Left builds qbar from resetb, right builds
# state from setb.
foreach s {-1 1} {
    set xi [at $s $col(inv)]
    set xg [at $s $col(gate)]
    set xp [at $s $col(feedback)]
    set xe [at $s $col(end)]

    place latch_ninv   $xi $yni
    place latch_ngate  $xg $yng
    place latch_ngate  $xp $yng
    place latch_ngate  $xe $yng
    place latch_pinv   $xi $ypi
    place latch_pgate  $xg $ypg
    place latch_pgate  $xp $ypg
    place latch_pdrive $xe $ypd

    # sources to the rings
    tie [at $s 1.01] [at $s 2.15] [expr {$yni + 0.03}] [expr {$yni + 0.28}]
    tie [at $s 5.75] [at $s 6.32] [expr {$yng - 0.2}] [expr {$yng + 0.55}]
    tie [at $s 1.01] [at $s 2.15] [expr {$ypi - 0.45}] [expr {$ypi + 0.1}]
    tie [at $s 4.17] [at $s 4.74] [expr {$ypg - 0.55}] [expr {$ypg + 0.2}]
    tie [at $s 5.75] [at $s 6.32] [expr {$ypd - 1.05}] [expr {$ypd + 0.7}]

    # gate columns
    rect m1 [expr {$xi - 0.145}] [expr {$ypi + 0.445}] [expr {$xi + 0.145}] [expr {$yni - 0.215}]
    foreach x [list $xg $xp] {
        rect m1 [expr {$x - 0.145}] [expr {$ypg + 0.525}] [expr {$x + 0.145}] [expr {$yng - 0.505}]
    }
    rect m1 [expr {$xe - 0.145}] [expr {$ypd + 1.025}] [expr {$xe + 0.145}] [expr {$yng - 0.505}]

    # inverter drains, inner columns
    vwire m1 [at $s 0.385] [expr {$ypi - 0.175}] [expr {$yni + 0.13}] 0.23
    vwire m1 [at $s 5.125] [expr {$ypd - 0.655}] [expr {$yng + 0.12}] 0.23

    # series foot and parallel output of the NAND, across the ring
    set nand $ytrack([expr {$s < 0 ? "qbar" : "state"}])
    hwire m1 [expr {$yng + 0.32}] [at $s 2.59] [at $s 3.73] 0.23
    hwire m1 [expr {$ypg + 0.045}] [at $s 2.59] [at $s 3.73] 0.23
    vwire m1 [at $s 3.16] [expr {$ypg + 0.045}] $nand 0.23
    via1 [at $s 3.16] $nand

    # NAND output from the series nfet
    vwire m1 [at $s 4.355] $nand [expr {$yng + 0.12}] 0.23
    via1 [at $s 4.45] $nand

    # inverter output to the NAND input gate
    via1 [at $s 0.30] $ytrack(inv)
    via1 $xg $ytrack(inv)
    hwire m2 $ytrack(inv) [at $s 0.30] $xg
}

# qbar to the right feedback gate and the q buffer, state to the left one
via1 [at 1 3.90] $ytrack(qbar)
via1 [at 1 5.58] $ytrack(qbar)
hwire m2 $ytrack(qbar) [at -1 4.45] [at 1 5.58]
via1 [at -1 3.90] $ytrack(state)
hwire m2 $ytrack(state) [at -1 3.90] [at 1 4.45]

pin resetb m2 [at -1 1.5] $ytrack(inv)
pin setb   m2 [at 1 1.5] $ytrack(inv)
pin qbar   m2 $xo $ytrack(qbar)
pin state  m2 $xo $ytrack(state)

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------

# clkb rises on m3 from the clock inverter: near the axis to XMroutn,
# XMroutp and both gate contacts of the tail, at the ends to XMrdp and
# XMrdn, whose gate contacts are drawn out past their drains.
via1 [at -1 4.95] $ytrack(clkb)
hwire m2 $ytrack(clkb) [at -1 6.0] [at 1 6.0]
foreach s {-1 1} {
    rect m1 [at $s 5.385] [expr {$ync + 0.505}] [at $s 6.18] [expr {$ync + 0.735}]
    foreach offset {0.82 6.0} top [list $ytail [expr {$ync + 0.62}]] {
        set x [at $s $offset]
        via2 $x $ytrack(clkb)
        vwire m3 $x $ytrack(clkb) $top 0.3
        via1 $x $top
        via2 $x $top
    }
    via1 [at $s 0.82] [expr {$ync + 0.62}]
    via2 [at $s 0.82] [expr {$ync + 0.62}]
}
pin clkb m2 $xo $ytrack(clkb)

# ----------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------

hwire m1 $ytop [expr {$xo - 7.31}] [expr {$xo + 7.31}] 0.3
hwire m1 $yo [expr {$xo - $xtrunk}] [expr {$xo + $xtrunk}] 0.3
hwire m1 $yvss [expr {$xo - 6.19}] [expr {$xo + 6.19}] 0.3
foreach s {-1 1} {
    foreach offset {1.86 5.58} {
        mcon [at $s $offset] $ytop
    }
    foreach offset {0.79 2.37 3.95 5.53} {
        mcon [at $s $offset] $yo
        mcon [at $s $offset] $yvss
    }
    via1 [at $s $xtrunk] $ytop
    via1 [at $s $xtrunk] $yo
    vwire m2 [at $s $xtrunk] $yo $ytop 0.4
}

# one n-well over the logic p row
rect nwell [expr {$xo - 6.585}] [expr {$yo - 0.265}] [expr {$xo + 6.585}] [expr {$yo + 3.575}]

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

pin vdd m1 $xo $ytop
pin vss m1 $xo $yvss
pin clk m1 [at -1 $col(end)] $ytrack(out)
pin q   m1 [at 1 5.125] $ytrack(out)

# ----------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------

select top cell
gds write $output
quit -noprompt
