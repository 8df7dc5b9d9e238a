# ======================================================================
# capacitance.tcl  Capacitors of an extracted netlist by net pair
# ======================================================================

namespace eval capacitance {}

# Capacitors of one subcircuit, or of the whole text, as a dict
# net -> other net -> farad
proc capacitance::parse {text source {cell {}}} {
    if {$cell ne ""} {
        set pattern "(?wi)^\\.subckt\\s+$cell\\s.*?^\\.ends"
        if {![regexp $pattern $text text]} {
            error "$source holds no subcircuit $cell"
        }
    }
    set caps [dict create]
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> one two value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$source: capacitor value '$value' is not a number"
        }
        foreach {from to} [list $one $two $two $one] {
            dict set caps $from $to [expr {[between $caps $from $to] + $value}]
        }
        incr count
    }
    if {$count == 0} {
        error "$source holds no capacitor"
    }
    return $caps
}

proc capacitance::file {path {cell {}}} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse $text $path $cell]
}

proc capacitance::between {caps from to} {
    if {[dict exists $caps $from $to]} {
        return [dict get $caps $from $to]
    }
    return 0.0
}

proc capacitance::total {caps net} {
    if {![dict exists $caps $net]} {
        error "no capacitance on net $net"
    }
    set sum 0.0
    dict for {other value} [dict get $caps $net] {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# Largest coupling onto net from the nets that match any of the glob
# patterns in switched and none in exempt, as {net farad}
proc capacitance::largest {caps net switched exempt} {
    set worst [list none 0.0]
    if {![dict exists $caps $net]} {
        error "no capacitance on net $net"
    }
    dict for {other value} [dict get $caps $net] {
        set hit 0
        foreach pattern $switched {
            if {[string match $pattern $other]} {
                set hit 1
            }
        }
        foreach pattern $exempt {
            if {[string match $pattern $other]} {
                set hit 0
            }
        }
        if {$hit && $value > [lindex $worst 1]} {
            set worst [list $other $value]
        }
    }
    return $worst
}
