# ======================================================================
# abstract.tcl  Coverage of a LEF abstract by obstructions and pins
# ======================================================================

namespace eval abstract {
    variable min_width {li1 0.17 met1 0.14 met2 0.14 met3 0.3 met4 0.3 met5 1.6}
}

# The macro's size and, per layer, its OBS and PIN rectangles
proc abstract::load {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "$path has no SIZE"
    }
    set origin {0 0}
    if {[regexp {\n\s*ORIGIN\s+(\S+)\s+(\S+)\s*;} $text -> ox oy]} {
        set origin [list [expr {-$ox}] [expr {-$oy}]]
    }
    set shapes [dict create obs {} pin {}]
    set kind ""
    set layer ""
    set names {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^PIN\s+(\S+)} $line -> name]} {
            set kind pin
            lappend names [string tolower $name]
        } elseif {$line eq "OBS"} {
            set kind obs
        } elseif {[regexp {^LAYER\s+(\S+)\s*;} $line -> name]} {
            set layer $name
        } elseif {[regexp {^RECT\s} $line]} {
            if {![regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$} $line -> x1 y1 x2 y2]
                    || ![string is double -strict $x1] || ![string is double -strict $y2]} {
                error "$path: unreadable line '$line'"
            }
            if {$kind eq "" || $layer eq ""} {
                error "$path: a RECT outside any PIN or OBS"
            }
            dict lappend shapes $kind [list $layer $x1 $y1 $x2 $y2]
        }
    }
    lassign $origin x0 y0
    return [dict create box [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]] \
        obs [dict get $shapes obs] pin [dict get $shapes pin] names $names]
}

# Area of the box that no rectangle covers, on a compressed grid
proc abstract::open_area {box rects} {
    lassign $box bx1 by1 bx2 by2
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs [expr {max($bx1, min($bx2, $x1))}] [expr {max($bx1, min($bx2, $x2))}]
        lappend ys [expr {max($by1, min($by2, $y1))}] [expr {max($by1, min($by2, $y2))}]
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set open 0.0
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set xm [expr {($xa + $xb) / 2.0}]
            set ym [expr {($ya + $yb) / 2.0}]
            set covered 0
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$xm > $x1 && $xm < $x2 && $ym > $y1 && $ym < $y2} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                set open [expr {$open + ($xb - $xa) * ($yb - $ya)}]
            }
        }
    }
    return $open
}

# Per routing layer, the share of the macro left open, in percent
proc abstract::open_percent {abstract layers} {
    set box [dict get $abstract box]
    lassign $box x1 y1 x2 y2
    set area [expr {($x2 - $x1) * ($y2 - $y1)}]
    set result [dict create]
    foreach layer $layers {
        set rects {}
        foreach kind {obs pin} {
            foreach shape [dict get $abstract $kind] {
                if {[lindex $shape 0] eq $layer} {
                    lappend rects [lrange $shape 1 end]
                }
            }
        }
        dict set result $layer [expr {100.0 * [open_area $box $rects] / $area}]
    }
    return $result
}

# Pin rectangles narrower than their layer's minimum width
proc abstract::narrow_pins {abstract} {
    variable min_width
    set narrow {}
    foreach shape [dict get $abstract pin] {
        lassign $shape layer x1 y1 x2 y2
        if {![dict exists $min_width $layer]} {
            error "pin on layer $layer, whose minimum width is not known"
        }
        if {min($x2 - $x1, $y2 - $y1) < [dict get $min_width $layer] - 1e-6} {
            lappend narrow $shape
        }
    }
    return $narrow
}

# Ports of a subcircuit in a netlist that have no PIN in the abstract
proc abstract::missing_pins {abstract netlist cell} {
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $netlist -> ports]} {
        error "the netlist holds no subcircuit $cell"
    }
    set names [dict get $abstract names]
    set missing {}
    foreach port $ports {
        if {[string tolower $port] ni $names} {
            lappend missing $port
        }
    }
    return $missing
}

if {[info exists argv0] && [file tail $argv0] eq "abstract.tcl"} {
    lassign $argv lef cell
    set abstract [abstract::load $lef]
    set worst 0.0
    dict for {layer value} [abstract::open_percent $abstract {li1 met1 met2 met3 met4 met5}] {
        puts [format "%s_open_pct = %.3f" $layer $value]
        set worst [expr {max($worst, $value)}]
    }
    puts [format "abstract_open_pct = %.3f" $worst]
    puts "abstract_narrow_pins = [llength [abstract::narrow_pins $abstract]]"
    if {![info exists env(SIGNOFF_NETLIST)]} {
        error "SIGNOFF_NETLIST is not set; run this bench through signoff"
    }
    set handle [open $env(SIGNOFF_NETLIST)]
    set netlist [read $handle]
    close $handle
    puts "abstract_missing_pins = [llength [abstract::missing_pins $abstract $netlist $cell]]"
}
