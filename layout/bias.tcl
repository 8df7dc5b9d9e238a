# ======================================================================
# bias.tcl  Magic layout of the bias block
# ======================================================================

set output build/gds/bias.gds

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

source layout/draw.tcl

# m1 up to m3, and on to m4
proc stack2 {x y} {
    via1 $x $y
    via2 $x $y
}

proc stack3 {x y} {
    via1 $x $y
    via2 $x $y
    centred $x $y 0.25 0.25
    paint m3
    via3 $x $y
}

# ----------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------

set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt

# XRT is drawn in 10 um fingers like the OTA tail, and XRD as two sink
# units. The models treat these widths differently from the schematic's
# single 40 and 12.8 um devices, which puts the extracted Iu about 5% higher.
device bias_pair    $plvt {w 10 l 1 nf 2 guard 1 topc 1 botc 1}
device bias_load    $nlvt {w 24 l 8 nf 1 guard 1 topc 1 botc 1}
device bias_sink    $nlvt {w 6.4 l 8 nf 1 guard 1 topc 1 botc 1}
# The mirror's contact metal stops short of its top end, and its gate contacts
# are narrowed, to leave room for the ibias landing and pin above MN0.
device bias_mirror  $nfet {w 5 l 2 nf 2 guard 1 topc 1 botc 1 viadrn +80 viasrc +80 viagate 60}
device bias_tail    $pfet {w 10 l 1 nf 4 guard 1 topc 1 botc 1}
device bias_cascode $pfet {w 10 l 1 nf 2 guard 1 topc 1 botc 1}
device bias_gate    $pfet {w 2.5 l 1 nf 1 guard 1 topc 1 botc 1}
device bias_unit    $pfet {w 1 l 20 nf 1 guard 1 topc 1 botc 0}
device bias_cf      sky130_fd_pr__cap_mim_m3_1 {w 30 l 30}

# The 0p35 generator takes any width, and w = 1 extracts as plain res_high_po.
device bias_divider sky130_fd_pr__res_high_po_0p35 {w 1 l 20 guard 0}
device bias_rf      sky130_fd_pr__res_high_po_0p35 {w 0.35 l 40 guard 0}

# power-down switches and inverters
device bias_inv_n   $nfet {w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0}
device bias_inv_p   $pfet {w 0.84 l 0.15 nf 1 guard 1 topc 0 botc 1}
device bias_cut     $nlvt {w 4 l 0.15 nf 1 guard 1 topc 1 botc 0}
device bias_foot    $nfet {w 4 l 0.15 nf 1 guard 1 topc 0 botc 1}
device bias_retain    $nfet {w 1 l 0.5 nf 1 guard 1 topc 1 botc 0}

load bias -silent

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# unit diodes, one column on the left edge, at the trim array's row pitch
set xdiode      11.5
set ydiode      5.0
set pitch_diode 2.31
set xtrack      [expr {$xdiode + 1.6}]
set xgates      [expr {$xdiode - 2.5}]
set xspine      [expr {$xdiode + 10.715}]
set ytop        [expr {$ydiode + 25 * $pitch_diode}]

# replica column: sink, load and pair
set xc   55.0
set ys   9.0
set yl   28.0
set yp   49.5
set xra  41.0
set xrb  66.0
set xvcm 45.0
set xvlo 62.0

# tail, cascode diode and reference mirror
set ypmos    52.0
set xtail    73.5
set xgate    78.6
set xcascode 82.4
set xmirror  103.0
set ymirror  39.5

# filter and divider
set xcf  105.0
set ycf  17.5
set xrf  126.0
set yrf  26.0
set xdiv 90.0
set ydiv 62.0

# routing tracks
set yvbpd  2.0
set yrail  0.8
set yvbpc  45.2
set yvbpi  47.0
set yvlo   60.0
set yvcm   62.0
set yvbp   34.5
set xvss   87.0
set xriser 137.5
set xvdd   122.0
set xvddp  85.5

# power-down: retain inverter and XSV beside the unit diodes, the rest beside
# the mirror and under the divider's foot
set xretain  27.0
set ysv    6.0
set ykpn   9.0
set ykpp   12.6
set xcut   120.0
set ycut   38.5
set xsg    123.0
set ysg    37.5
set xsp    121.8
set ysp    44.6
set xpd    130.0
set ypdn   33.0
set ypdp   37.0
set xfoot  134.22
set yfoot  26.0
set ypins  -1.2
set xretainpin  29.5
set xpdpin 33.5
set xpdb   127.5
set xpdr   135.8
set yibias 43.15
set yibn   35.3

# ----------------------------------------------------------------------
# Unit diodes
# ----------------------------------------------------------------------

proc tie_to_ring {xu yu side} {
    if {$side eq "source"} {
        rect li [expr {$xu + 10.06}] [expr {$yu - 0.6}] [expr {$xu + 10.8}] [expr {$yu + 0.24}]
    } else {
        rect li [expr {$xu - 10.8}] [expr {$yu - 0.6}] [expr {$xu - 10.06}] [expr {$yu + 0.24}]
    }
}

for {set row 0} {$row <= 25} {incr row} {
    set yu [expr {$ydiode + $row * $pitch_diode}]
    place bias_unit $xdiode $yu
    mcon $xspine $yu
    tie_to_ring $xdiode $yu source

    # end units: drain and gate on the vdd ring
    if {$row == 0 || $row == 25} {
        tie_to_ring $xdiode $yu drain
        rect li [expr {$xdiode - 0.5}] [expr {$yu + 0.555}] [expr {$xdiode + 0.5}] [expr {$yu + 1.2}]
        continue
    }

    rect m1 [expr {$xdiode - 10.26}] [expr {$yu + 0.1}] [expr {$xdiode - 9.7}] [expr {$yu + 0.755}]
    via1 $xgates [expr {$yu + 0.64}]
}
vwire m1 $xspine [expr {$ydiode - 1.155}] [expr {$ytop + 1.155}] 0.23
vwire m2 $xgates $yvbpd [expr {$ytop - $pitch_diode + 0.8}]

# ----------------------------------------------------------------------
# vbpd sink
# ----------------------------------------------------------------------

# XRD, XMN3 and XRD between dummies, gates on rb
set roles {dummy d n d dummy}
for {set i 0} {$i < 5} {incr i} {
    set x [expr {$xc + ($i - 2) * 9.43}]
    set role [lindex $roles $i]
    place bias_sink $x $ys
    lassign [stripes $x 1 8] xdrain xsource
    via1 $xsource $ys
    if {$role eq "dummy"} {
        via1 $xdrain $ys
        rect m1 [expr {$x - 4.26}] [expr {$ys + 3.0}] [expr {$x + 4.26}] [expr {$ys + 3.59}]
    } elseif {$role eq "d"} {
        rect m1 [expr {$x - 4.26}] [expr {$ys + 3.0}] [expr {$x - 3.9}] [expr {$ys + 3.59}]
    } else {
        via1 $xdrain [expr {$ys - 2.0}]
        vwire m2 $xdrain $yvbpd [expr {$ys - 2.0}]
        hwire m2 $yvbpd $xgates $xdrain
    }
}
for {set i 0} {$i <= 5} {incr i} {
    set x [expr {$xc + ($i - 2.5) * 9.43}]
    mcon $x $ys
    via1 $x $ys
}
rect m1 [expr {$xc - 9.43 - 3.98}] [expr {$ys + 3.36}] [expr {$xc + 9.43 + 3.98}] [expr {$ys + 3.59}]
hwire m2 $ys [expr {$xc - 2.5 * 9.43}] $xvss

# ----------------------------------------------------------------------
# Replica load
# ----------------------------------------------------------------------

# ABBA, XRA outside and XRB inside, gates on ra
set roles {dummy a b b a dummy}
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$xc + ($i - 2.5) * 9.43}]
    set role [lindex $roles $i]
    place bias_load $x $yl
    lassign [stripes $x 1 8] xdrain xsource
    via1 $xsource $yl
    if {$role eq "dummy"} {
        via1 $xdrain $yl
        rect m1 [expr {$x - 4.26}] [expr {$yl + 11.8}] [expr {$x + 4.26}] [expr {$yl + 12.39}]
    } elseif {$role eq "a"} {
        rect m1 [expr {$x - 4.26}] [expr {$yl + 11.8}] [expr {$x - 3.9}] [expr {$yl + 12.39}]
    } else {
        via1 $xdrain [expr {$yl - 3.0}]
    }
}
for {set i 0} {$i <= 6} {incr i} {
    set x [expr {$xc + ($i - 3) * 9.43}]
    mcon $x $yl
    via1 $x $yl
}
rect m1 [expr {$xc - 1.5 * 9.43 - 3.98}] [expr {$yl + 12.16}] [expr {$xc + 1.5 * 9.43 + 3.98}] [expr {$yl + 12.39}]
hwire m2 $yl [expr {$xc - 3 * 9.43}] $xvss
hwire m2 [expr {$yl - 3.0}] [expr {$xc - 0.5 * 9.43 - 4.145}] $xrb

# ----------------------------------------------------------------------
# Replica pair
# ----------------------------------------------------------------------

# ABBA, XR1 outside and XR2 inside, a dummy at each end, bodies on rtail
abba_pair bias_pair $xc $yp

hwire m2 [expr {$yp + 1.5}] $xra [expr {$xc + 1.5 * 3.72 + 1.29}]
hwire m2 $yp [expr {$xc - 11.16}] [expr {$xtail + 2.58}]
hwire m2 [expr {$yp - 1.5}] [expr {$xc - 0.5 * 3.72 - 1.29}] $xrb
hwire m1 [expr {$yp + 6.73}] $xvcm [expr {$xc + 1.5 * 3.72}] 0.4
hwire m2 [expr {$yp + 7.5}] [expr {$xc - 0.5 * 3.72}] $xvlo 0.4

# ----------------------------------------------------------------------
# Replica links
# ----------------------------------------------------------------------

# ra from the pair down to the load gates
stack2 $xra [expr {$yl + 12.275}]
via2 $xra [expr {$yp + 1.5}]
vwire m3 $xra [expr {$yl + 12.275}] [expr {$yp + 1.5}] 0.4

# rb from the pair to the load and the sink gates
via2 $xrb [expr {$yp - 1.5}]
via2 $xrb [expr {$yl - 3.0}]
stack2 $xrb [expr {$ys + 3.475}]
vwire m3 $xrb [expr {$ys + 3.475}] [expr {$yp - 1.5}] 0.4

# ----------------------------------------------------------------------
# Tail, cascode diode and cascode gate diode
# ----------------------------------------------------------------------

# replica tail XRT
place bias_tail $xtail $ypmos
foreach sx [stripes $xtail 4 1] k {0 1 2 3 4} {
    via1 $sx [expr {$k % 2 ? $ypmos + 3.0 : $yp}]
}
rect m1 [expr {$xtail - 2.415}] [expr {$ypmos - 5.435}] [expr {$xtail + 2.415}] [expr {$ypmos - 5.205}]
foreach x [list [expr {$xtail - 3.15}] [expr {$xtail + 3.15}]] {
    mcon $x [expr {$ypmos + 3.0}]
    via1 $x [expr {$ypmos + 3.0}]
}

# cascode gate diode XMP2, source tied to its ring
place bias_gate $xgate $ypmos
rect m1 [expr {$xgate - 0.76}] [expr {$ypmos + 1.1}] [expr {$xgate}] [expr {$ypmos + 1.685}]
rect li [expr {$xgate + 0.56}] [expr {$ypmos - 0.5}] [expr {$xgate + 1.3}] [expr {$ypmos + 0.5}]
mcon $xgate [expr {$ypmos + 2.08}] 0.3 0.085
via1 $xgate [expr {$ypmos + 2.08}]
vwire m2 $xgate [expr {$ypmos + 2.08}] [expr {$ypmos + 3.0}]
via1 $xgate [expr {$ypmos - 1.57}]

# XMP0C in the left finger and XMP0 in the right one, sharing pc
place bias_cascode $xcascode $ypmos
lassign [stripes $xcascode 2 1] xvbpi xpc xsource
via1 $xvbpi [expr {$ypmos - 3.0}]
via1 $xsource [expr {$ypmos + 3.0}]
set xleft  [expr {$xcascode - 0.645}]
set xright [expr {$xcascode + 0.645}]
via1 $xleft [expr {$ypmos - 5.32}]
via1 $xright [expr {$ypmos - 5.32}]
foreach x [list [expr {$xcascode - 1.86}] [expr {$xcascode + 1.86}]] {
    mcon $x [expr {$ypmos + 3.0}]
    via1 $x [expr {$ypmos + 3.0}]
}
rect nwell [expr {$xtail - 3.415}] [expr {$ypmos - 6.095}] [expr {$xcascode + 2.125}] [expr {$ypmos + 6.095}]

# vbpi and vbpc out of the group
vwire m2 $xright [expr {$ypmos - 5.32}] [expr {$ypmos - 3.0}]
hwire m2 [expr {$ypmos - 3.0}] $xvbpi $xright
via2 $xright $yvbpi
vwire m2 $xleft $yvbpc [expr {$ypmos - 5.32}]
vwire m2 $xgate $yvbpc [expr {$ypmos - 1.57}]

hwire m2 [expr {$ypmos + 3.0}] [expr {$xtail - 3.15}] $xvddp

# ----------------------------------------------------------------------
# Reference mirror
# ----------------------------------------------------------------------

# XMN1, XMN0 and XMN2 between dummies, gates on ibn along the bottom
set roles {dummy vbpi ibn vbpc dummy}
for {set i 0} {$i < 5} {incr i} {
    set x [expr {$xmirror + ($i - 2) * 5.72}]
    set role [lindex $roles $i]
    place bias_mirror $x $ymirror
    lassign [stripes $x 2 2] xa xm xb
    via1 $xm $ymirror
    if {$role eq "dummy"} {
        via1 $xa $ymirror
        via1 $xb $ymirror
        rect m1 [expr {$x - 2.405}] [expr {$ymirror + 1.4}] [expr {$x + 2.405}] [expr {$ymirror + 2.89}]
    } elseif {$role eq "ibn"} {
        rect m1 [expr {$x - 2.405}] [expr {$ymirror - 2.89}] [expr {$x - 2.175}] [expr {$ymirror - 2.3}]
        rect m1 [expr {$x + 2.175}] [expr {$ymirror - 2.89}] [expr {$x + 2.405}] [expr {$ymirror - 2.3}]
    } else {
        via1 $xa [expr {$ymirror - 1.2}]
        via1 $xb [expr {$ymirror - 1.2}]
        hwire m2 [expr {$ymirror - 1.2}] $xa $xb
        via2 $x [expr {$ymirror - 1.2}]
        if {$role eq "vbpi"} {
            vwire m3 $x [expr {$ymirror - 1.2}] $yvbpi 0.4
        } else {
            via2 $x $yvbpc
            vwire m3 $x [expr {$ymirror - 1.2}] $yvbpc 0.4
        }
    }
}
for {set i 0} {$i <= 5} {incr i} {
    set x [expr {$xmirror + ($i - 2.5) * 5.72}]
    mcon $x $ymirror
    via1 $x $ymirror
}
rect m1 [expr {$xmirror - 5.72 - 1.755}] [expr {$ymirror - 2.89}] [expr {$xmirror + 5.72 + 1.755}] [expr {$ymirror - 2.66}]
hwire m2 $ymirror $xvss [expr {$xmirror + 2.5 * 5.72}]

# ibias over MN0, from the macro's landing left of the pin across to XSI
set xlanding [expr {$xmirror - 2.265}]
vwire m1 $xlanding [expr {$ymirror + 2.3}] [expr {$yibias + 0.15}]
vwire m1 $xmirror [expr {$ymirror + 2.66}] [expr {$yibias + 0.15}] 0.4

hwire m2 $yvbpc $xgate [expr {$xmirror + 5.72}]
hwire m3 $yvbpi $xright $xrf 0.4

# ----------------------------------------------------------------------
# vbp filter
# ----------------------------------------------------------------------

place bias_cf $xcf $ycf
place bias_rf $xrf $yrf

# vbpi into the top of the resistor
stack2 $xrf [expr {$yrf + 21.0}]

# vbp from the bottom of the resistor to the top plate and the tail gates
stack3 $xrf [expr {$yrf - 21.0}]
vwire m4 $xrf 1.0 [expr {$yrf - 21.0}] 0.6
hwire m4 1.0 [expr {$xcf + 5.0}] $xrf 0.6
vwire m4 [expr {$xcf + 5.0}] 0.7 [expr {$ycf - 13.0}] 0.6
vwire m4 [expr {$xcf - 1.0}] [expr {$ycf + 13.0}] $yvbp 0.6
hwire m4 $yvbp $xtail [expr {$xcf - 1.0}] 0.6
stack3 $xtail [expr {$ypmos - 5.32}]
vwire m4 $xtail $yvbp [expr {$ypmos - 5.32}] 0.6

# ----------------------------------------------------------------------
# VCM/22 divider
# ----------------------------------------------------------------------

# XDT01 at position 12, XDB01 to XDB11 folded leftwards from it, XDB12 to
# XDB21 rightwards, and a dummy unit at each end. XDB21's top head is dfoot.
set ytop_head    [expr {$ydiv + 11.0}]
set ybottom_head [expr {$ydiv - 11.0}]
for {set p 0} {$p <= 23} {incr p} {
    place bias_divider [expr {$xdiv + 2.0 * $p}] $ydiv
}
proc join_heads {p y} {
    global xdiv
    set x [expr {$xdiv + 2.0 * $p}]
    rect m1 [expr {$x - 0.45}] [expr {$y - 0.5}] [expr {$x + 2.45}] [expr {$y + 0.5}]
}
for {set j 1} {$j <= 11} {incr j} {
    join_heads [expr {2 * $j - 1}] $ybottom_head
    if {$j != 6 && $j != 11} {
        join_heads [expr {2 * $j}] $ytop_head
    }
}

# XDB11 back across the row to XDB12
set xfrom [expr {$xdiv + 2.0}]
set xto   [expr {$xdiv + 26.0}]
set yjump [expr {$ytop_head + 1.6}]
foreach x [list $xfrom $xto] {
    via1 $x [expr {$ytop_head + 0.6}]
    vwire m2 $x [expr {$ytop_head + 0.6}] $yjump
}
hwire m2 $yjump $xfrom $xto

# vss on both dummies
set ydrop [expr {$ybottom_head - 2.8}]
foreach x [list $xdiv [expr {$xdiv + 46.0}]] {
    via1 $x $ytop_head
    via1 $x $ybottom_head
    vwire m2 $x $ydrop $ytop_head
}
hwire m2 $ydrop $xdiv [expr {$xdiv + 46.0}]
via2 $xriser $ydrop
hwire m2 $ydrop [expr {$xdiv + 46.0}] $xriser

# vlo and vcm up to the pair
set xlow [expr {$xdiv + 23.0}]
stack2 $xlow $ybottom_head
vwire m3 $xlow $ybottom_head $yvlo 0.4
hwire m3 $yvlo $xvlo $xlow 0.4
via2 $xvlo [expr {$yp + 7.5}]
vwire m3 $xvlo [expr {$yp + 7.5}] $yvlo 0.4

set xhigh [expr {$xdiv + 24.0}]
stack2 $xhigh [expr {$ytop_head - 0.6}]
vwire m3 $xhigh $yvcm [expr {$ytop_head - 0.6}] 0.4
hwire m3 $yvcm $xvcm $xhigh 0.4
stack2 $xvcm [expr {$yp + 6.73}]
vwire m3 $xvcm [expr {$yp + 6.73}] $yvcm 0.4

# ----------------------------------------------------------------------
# Power-down: retain inverter and vbpd switch
# ----------------------------------------------------------------------

proc tie_source {x y dy} {
    rect li [expr {$x + 0.135}] [expr {$y + $dy}] [expr {$x + 0.8}] [expr {$y + $dy + 0.2}]
}

place bias_retain  $xretain $ysv
place bias_inv_n $xretain $ykpn
place bias_inv_p $xretain $ykpp
tie_source $xretain $ykpn -0.385
tie_source $xretain $ykpp 0.4

# XSV: vbpdx from the diode line below, vbpd from the port above
lassign [stripes $xretain 1 0.5] xsv_drain xsv_source
vwire m1 $xsv_source $yvbpd [expr {$ysv - 0.5}] 0.23
via1 $xsv_source $yvbpd
vwire m1 $xsv_drain [expr {$yvbpd + 1.5}] [expr {$ysv - 0.5}] 0.23
hwire m1 [expr {$yvbpd + 1.5}] [expr {$xretain - 2.3}] $xsv_drain
via1 [expr {$xretain - 2.3}] [expr {$yvbpd + 1.5}]
vwire m2 [expr {$xretain - 2.3}] [expr {$yvbpd + 1.5}] [expr {$ydiode + 12 * $pitch_diode}]
hwire m2 [expr {$ydiode + 12 * $pitch_diode}] $xtrack [expr {$xretain - 2.3}]

# retain on the joined gates, retainb from the drains to XSV's gate
lassign [stripes $xretain 1 0.15] xretainb -
vwire m1 $xretain [expr {$ykpn + 0.3}] [expr {$ykpp - 0.55}] 0.29
via1_column $xretainb [expr {$ykpn + 0.055 - 0.21}]
via1_column $xretainb [expr {$ykpp + 0.18}]
vwire m1 $xretain [expr {$ysv + 0.6}] [expr {$ysv + 1.0}] 0.46
via1 $xretain [expr {$ysv + 1.0}]
vwire m2 $xretainb [expr {$ysv + 1.0}] [expr {$ykpp + 0.18}]

hwire m1 [expr {$ykpn + 1.5}] $xretain $xretainpin
stack2 $xretainpin [expr {$ykpn + 1.5}]
vwire m3 $xretainpin $ypins [expr {$ykpn + 1.5}] 0.4
via2 $xretainpin $ypins

# bodies on the sink's guard ring, and the p-device's ring on the vdd spine
rect li [expr {$xretain + 0.705}] [expr {$ysv + 1.1}] [expr {$xretain + 0.875}] [expr {$ykpn - 0.8}]
rect li [expr {$xretain + 0.8}] [expr {$ys - 0.15}] [expr {$xc - 2 * 9.43 - 4.75}] [expr {$ys + 0.15}]
mcon [expr {$xretain - 0.79}] $ykpp
hwire m1 $ykpp $xspine [expr {$xretain - 0.79}]

# ----------------------------------------------------------------------
# Power-down: inverter, reference cut, vbpi pull-up and divider foot
# ----------------------------------------------------------------------

place bias_cut   $xcut $ycut
place bias_inv_n $xsg $ysg
place bias_inv_p $xsp $ysp
place bias_inv_n $xpd $ypdn
place bias_inv_p $xpd $ypdp
place bias_foot  $xfoot $yfoot
tie_source $xsg $ysg -0.385
tie_source $xsp $ysp 0.4
tie_source $xpd $ypdn -0.385
tie_source $xpd $ypdp 0.4
tie_source $xfoot $yfoot 1.8

# XSI: ibias into the left column, ibn out of the right one to the mirror
# gates and XSG
lassign [stripes $xcut 1 0.15] xcut_drain xcut_source
vwire m1 [expr {$xcut - 0.65}] [expr {$ycut - 0.5}] [expr {$yibias + 0.15}]
hwire m1 [expr {$ycut - 0.5}] [expr {$xcut - 0.65}] $xcut_drain 0.3
hwire m1 $yibias $xlanding [expr {$xcut - 0.65}] 0.3
lassign [stripes $xsg 1 0.15] xsg_drain -
vwire m1 $xcut_source $yibn [expr {$ycut - 2.0}] 0.23
vwire m1 $xsg_drain $yibn [expr {$ysg - 0.2}] 0.23
hwire m1 $yibn [expr {$xmirror + 4.3}] $xsg_drain 0.3
vwire m1 [expr {$xmirror + 4.3}] $yibn [expr {$ymirror - 2.75}] 0.3

# bodies through the mirror's guard ring
rect li [expr {$xmirror + 2.5 * 5.72}] [expr {$ycut - 1.6}] [expr {$xcut - 0.79}] [expr {$ycut - 1.3}]
rect li [expr {$xcut + 0.79}] [expr {$ysg + 0.5}] [expr {$xsg - 0.79}] [expr {$ysg + 0.8}]

# XSP: vbpi up to its m3 run, source and ring on the vdd strap
lassign [stripes $xsp 1 0.15] xsp_drain -
via1_column $xsp_drain [expr {$ysp + 0.2}]
vwire m2 $xsp_drain [expr {$ysp + 0.2}] $yvbpi
via2 $xsp_drain $yvbpi
set xvddtap [expr {$xsp + 0.5}]
set yvddtap [expr {$ysp + 1.075}]
mcon $xvddtap $yvddtap 0.3 0.085
stack3 $xvddtap $yvddtap

# inverter pd to pdb
lassign [stripes $xpd 1 0.15] xinv_out -
vwire m1 $xpd [expr {$ypdn + 0.3}] [expr {$ypdp - 0.55}] 0.29
via1_column $xinv_out [expr {$ypdn - 0.155}]
via1_column $xinv_out [expr {$ypdp + 0.18}]
vwire m2 $xinv_out [expr {$ypdn - 0.155}] [expr {$ypdp + 0.18}]

# pdb up a m3 riser to XSI and XSP, and down to XSD
hwire m2 [expr {$ypdn + 2.0}] $xpdb $xinv_out
via2 $xpdb [expr {$ypdn + 2.0}]
set ypdb [expr {$yibias + 0.05}]
vwire m3 $xpdb [expr {$yfoot - 3.0}] $ypdb 0.4
via2 $xpdb $ypdb
hwire m2 $ypdb $xcut $xpdb
via1 $xcut $ypdb
vwire m1 $xcut [expr {$ycut + 2.1}] $ypdb 0.29
via1 $xsp $ypdb
vwire m1 $xsp $ypdb [expr {$ysp - 0.5}] 0.29
via2 $xpdb [expr {$yfoot - 3.0}]
hwire m2 [expr {$yfoot - 3.0}] $xpdb $xfoot
via1 $xfoot [expr {$yfoot - 3.0}]
vwire m1 $xfoot [expr {$yfoot - 3.0}] [expr {$yfoot - 2.1}] 0.29

# pd from its pin along the bottom edge, up a m3 riser to the inverter and XSG
hwire m2 $ypins $xpdpin $xpdr
via2 $xpdr $ypins
vwire m3 $xpdr $ypins [expr {$ysg + 1.1}] 0.4
via2 $xpdr [expr {$ypdn + 1.85}]
hwire m2 [expr {$ypdn + 1.85}] [expr {$xpd + 2.5}] $xpdr
via1 [expr {$xpd + 2.5}] [expr {$ypdn + 1.85}]
hwire m1 [expr {$ypdn + 1.85}] $xpd [expr {$xpd + 2.5}]
via2 $xpdr [expr {$ysg + 1.1}]
hwire m2 [expr {$ysg + 1.1}] $xsg $xpdr
via1 $xsg [expr {$ysg + 1.1}]
vwire m1 $xsg [expr {$ysg + 0.3}] [expr {$ysg + 1.1}] 0.29

# dfoot down a m3 riser from XDB21's top head to XSD's drain
lassign [stripes $xfoot 1 0.15] xdfoot -
set xdfoot [grid $xdfoot]
stack2 $xdfoot $ytop_head
vwire m3 $xdfoot [expr {$yfoot + 1.5}] $ytop_head 0.4
via1_column $xdfoot [expr {$yfoot + 1.5}]
via2 $xdfoot [expr {$yfoot + 1.5}]

# vss to the riser, vdd down from the XSP tap
foreach y [list $ypdn $yfoot] x [list $xpd $xfoot] {
    mcon [expr {$x + 0.79}] $y
    via1 [expr {$x + 0.79}] $y
    hwire m2 $y [expr {$x + 0.79}] $xriser
    via2 $xriser $y
}
mcon [expr {$xpd + 0.79}] $ypdp
stack2 [expr {$xpd + 0.79}] $ypdp
vwire m3 [expr {$xpd + 0.79}] $ypdp $yvddtap 0.4
hwire m3 $yvddtap $xvddtap [expr {$xpd + 0.79}] 0.4

# ----------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------

# vss: spine beside the replica, rail under the filter, riser to the divider
vwire m3 $xvss $yrail $ymirror 0.4
foreach y [list $yrail $ys $yl $ymirror] {
    via2 $xvss $y
}
hwire m2 $yrail $xvss $xriser
via2 $xriser $yrail
vwire m3 $xriser $yrail $ydrop 0.4

# vdd: m4 along the top of the diodes, down to the mirror group and the
# bottom plate of the filter capacitor
stack3 $xspine $ytop
hwire m4 $ytop $xspine $xvdd 1.0
via2 $xvddp [expr {$ypmos + 3.0}]
centred $xvddp [expr {$ypmos + 3.0}] 0.25 0.25
paint m3
via3 $xvddp [expr {$ypmos + 3.0}]
vwire m4 $xvddp [expr {$ypmos + 3.0}] $ytop 1.0
vwire m4 $xvdd $ycf $ytop 1.0
rect m4 [expr {$xcf + 15.43}] [expr {$ycf - 0.5}] $xvdd [expr {$ycf + 0.5}]

# ----------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------

pin vdd   m4 [expr {$xspine + 10.0}] $ytop
pin vss   m3 $xvss [expr {$ys + 5.0}]
pin vcm   m3 [expr {$xvcm + 10.0}] $yvcm
pin ibias m1 $xmirror [expr {$ymirror + 2.775}]
pin vbp   m4 [expr {$xtail + 10.0}] $yvbp
pin vbpc  m2 [expr {$xmirror - 8.0}] $yvbpc
pin vbpd  m2 $xtrack [expr {$ydiode + 12 * $pitch_diode}]
pin pd    m2 $xpdpin $ypins
pin retain  m2 $xretainpin $ypins

pin rtail m2 [expr {$xtail + 2.0}] $yp
pin ra    m3 $xra [expr {$yl + 16.0}]
pin rb    m3 $xrb [expr {$yl + 5.0}]
pin vlo   m3 [expr {$xvlo + 10.0}] $yvlo
pin vbpi  m3 [expr {$xrf - 5.0}] $yvbpi
pin pc    m1 $xpc $ypmos

# ----------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------

select top cell
gds write $output
quit -noprompt
