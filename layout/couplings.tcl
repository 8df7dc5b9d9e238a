# ======================================================================
# couplings.tcl  Extracted couplings of the macro and its wire loads
# ======================================================================

# Reads the flat extraction of decant_hold_analog and of each block alone
# (build/extracted/*.spice, written by signoff extract). Prints x's and
# a's coupling to every other net, the part of it that the top-level
# routing adds, and writes benches/wires.inc with each inter-block net's
# routing capacitance: the macro's total on the net less the blocks' own
# totals on the ports that it joins.

set folder [lindex $argv 0]
set output [lindex $argv 1]
set label  [lindex $argv 2]

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. meas capacitance.tcl]

set macro [capacitance::file [file join $folder decant_hold_analog.spice]]
foreach block {flip_hold ota_core bias boot_switch latch} {
    set blocks($block) [capacitance::file [file join $folder $block.spice]]
}

# ----------------------------------------------------------------------
# Couplings of x and a
# ----------------------------------------------------------------------

# Each block's port and inner nets by the macro's names
array set ports {
    flip_hold   {instance xhold  a a x x vout vout vcm vcm p1r g1r p1e g1e p2 g2 vdd vdd vss vss}
    ota_core    {instance xcore  inp vcm inn x out vout vbp vbp vbpd vbpd code5 c5 code4 c4
                 code3 c3 code2 c2 code1 c1 code0 c0 half hf vdd vdd vss vss}
    boot_switch {instance xin    vin vin a a p1 g1 vdd vdd vss vss}
    bias        {instance xbias  vcm vcm ibias ibias vbp vbp vbpc vbpc vbpd vbpd vdd vdd vss vss}
    latch       {instance xlatch inp vcm inn vout clk strobe q cmp vdd vdd vss vss}
}

proc macro_name {block net} {
    set map [dict remove $::ports($block) instance]
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return "[dict get $::ports($block) instance]_$net"
}

# The blocks' own couplings, summed over the blocks, by the macro's names
set own [dict create]
foreach block [array names blocks] {
    dict for {from others} $blocks($block) {
        dict for {to value} $others {
            set a [macro_name $block $from]
            set b [macro_name $block $to]
            dict set own $a $b [expr {[capacitance::between $own $a $b] + $value}]
        }
    }
}

# Nets that switch after S_x opens or during the hold
set switched {g1 g1e g1r g2 strobe c5 c4 c3 c2 c1 c0 hf cmp done lp1 lp1e lp1r lp2
    lstrobe l5 l4 l3 l2 l1 l0 lhalf ldone}

foreach net {x a} {
    puts "coupling of $net, fF: macro, blocks alone, top-level routing (every net but vss)"
    set rows {}
    foreach other [lsort -unique [concat [dict keys [dict get $macro $net]] $switched]] {
        if {$other eq "vss" || $other eq $net} {
            continue
        }
        set whole [expr {[capacitance::between $macro $net $other] * 1e15}]
        set parts [expr {[capacitance::between $own $net $other] * 1e15}]
        lappend rows [list $other $whole $parts [expr {$whole - $parts}]]
    }
    foreach row [lsort -real -decreasing -index 1 $rows] {
        lassign $row other whole parts routing
        set mark [expr {$other in $switched ? "  switched" : ""}]
        puts [format "  %-22s %9.4f %9.4f %9.4f%s" $other $whole $parts $routing $mark]
    }
}

# ----------------------------------------------------------------------
# Routing capacitance of the inter-block nets
# ----------------------------------------------------------------------

# net, its ports on the blocks
set nets {
    a    {boot_switch a flip_hold a}
    x    {flip_hold x ota_core inn}
    vout {flip_hold vout ota_core out latch inn}
    vbp  {ota_core vbp bias vbp}
    vbpd {ota_core vbpd bias vbpd}
    vcm  {flip_hold vcm ota_core inp bias vcm latch inp}
}

# The routing's couplings among the hold path's nets stay couplings, since
# x's coupling to vout and a's to vout carry the held value's slope; the
# rest of each net's routing goes to ground.
set coupled {a x vout}
set couplings {}
foreach {one two} {a x a vout x vout} {
    set value [expr {[capacitance::between $macro $one $two] - [capacitance::between $own $one $two]}]
    if {$value * 1e15 >= 0.01} {
        lappend couplings $one $two $value
    }
}

set lines {}
puts "routing capacitance, fF: macro total, blocks' own, routing, of it to other hold-path nets"
foreach {net joined} $nets {
    set whole [capacitance::total $macro $net]
    set parts 0.0
    foreach {block port} $joined {
        set parts [expr {$parts + [capacitance::total $blocks($block) $port]}]
    }
    set shared 0.0
    foreach {one two value} $couplings {
        if {$net eq $one || $net eq $two} {
            set shared [expr {$shared + $value}]
        }
    }
    set wire [expr {($whole - $parts) * 1e15}]
    set ground [expr {$wire - $shared * 1e15}]
    if {$ground < 0} {
        error "net $net has less capacitance in the macro than in its blocks"
    }
    puts [format "  %-6s %9.2f %9.2f %9.2f %9.3f" $net [expr {$whole * 1e15}] [expr {$parts * 1e15}] $wire [expr {$shared * 1e15}]]
    lappend lines [format "%-7s %-7s %-6s %.2ff" CW[string toupper $net] $net 0 $ground]
}
foreach {one two value} $couplings {
    lappend lines [format "%-7s %-7s %-6s %.3ff" CW[string toupper $one$two] $one $two [expr {$value * 1e15}]]
}

# ----------------------------------------------------------------------
# wires.inc
# ----------------------------------------------------------------------

set handle [open $output w]
puts $handle "* ======================================================================"
puts $handle "* wires.inc  Routing loads between the drawn blocks"
puts $handle "* ======================================================================"
puts $handle ""
puts $handle "* Written by layout/couplings.tcl (make wires) from $label."
puts $handle "* Each net's capacitance in the macro's flat extraction less the blocks'"
puts $handle "* own, for benches that instance the blocks of the hold path directly."
puts $handle [join $lines \n]
close $handle
