# ======================================================================
# corner.tcl  Worst corner and sample of a sign-off row
# ======================================================================

package require csv
package provide corner 1.0

namespace eval corner {
    variable header   {row where value unit netlist}
    variable netlists {schematic layout configured}
}

# ----------------------------------------------------------------------
# Reading values.csv
# ----------------------------------------------------------------------

# Returns a dict from row name to its entries in file order, each a dict
# of where, value, number, unit, netlist and line.
proc corner::load {path} {
    variable header
    variable netlists
    if {![file isfile $path]} {
        error "corner: no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # signoff ends every line, the last one included, so a missing line
    # end means the file was cut short.
    if {$text eq ""} {
        error "corner: $path: empty file, no header"
    }
    if {[string index $text end] ne "\n"} {
        error "corner: $path: the last line has no line end, the file is truncated"
    }
    set lines [split [string range $text 0 end-1] \n]

    set first [lindex $lines 0]
    if {![csv::iscomplete $first] || [csv::split $first] ne $header} {
        error "corner: $path: header is \"$first\", expected \"[join $header ,]\""
    }

    set table [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![csv::iscomplete $line]} {
            error "corner: $path: line $number has an unclosed quote"
        }
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "corner: $path: line $number has [llength $fields] fields, expected [llength $header]"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} {
            error "corner: $path: line $number has an empty row or where field"
        }
        set parsed [decimal $value]
        if {$parsed eq ""} {
            error "corner: $path: line $number: value \"$value\" of $row is not a finite number"
        }
        if {$netlist ni $netlists} {
            error "corner: $path: line $number: netlist \"$netlist\" is none of [join $netlists {, }]"
        }
        dict lappend table $row [dict create where $where value $value number $parsed \
            unit $unit netlist $netlist line $number]
    }
    return $table
}

# Plain decimal text as signoff prints it, or "" for anything else. Tcl
# would read 0x10 as hex and 08 as bad octal, so the syntax is checked
# here and scan does the conversion.
proc corner::decimal {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return ""
    }
    set number [scan $text %g]
    if {$number in {Inf -Inf}} {
        return ""
    }
    return $number
}

# Splits a where field such as "ss_hot", "tt sample 8" or
# "tt offset_mv=9.0" into {corner sample}. Swept conditions stay with the
# corner, joined by commas, and a run without samples has sample "-".
proc corner::place {where} {
    if {![regexp {^([^\s=,]+)((?: [^\s=,]+=[^\s,]+)*)(?: sample ([0-9]+))?$} $where \
            -> corner conditions sample]} {
        error "corner: where \"$where\" is not a corner, conditions and sample"
    }
    set corner [string map {" " ,} $corner$conditions]
    if {$sample eq ""} {
        set sample -
    }
    list $corner $sample
}

# ----------------------------------------------------------------------
# Worst entry
# ----------------------------------------------------------------------

# Kinds: max, min, none (largest magnitude) and window LOW HIGH, where the
# least margin to either bound is the worst. The first entry wins a tie.
proc corner::worst {table row kind args} {
    switch -- $kind {
        max - min - none {
            if {[llength $args]} {
                error "corner: limit kind $kind takes no bounds, got \"$args\""
            }
        }
        window {
            if {[llength $args] != 2} {
                error "corner: limit kind window takes LOW HIGH, got \"$args\""
            }
            lassign $args low_text high_text
            set low [decimal $low_text]
            set high [decimal $high_text]
            if {$low eq "" || $high eq "" || $low > $high} {
                error "corner: window \"$low_text $high_text\" is not two numbers, low first"
            }
        }
        default {
            error "corner: limit kind \"$kind\" is none of max, min, window, none"
        }
    }

    if {![dict exists $table $row]} {
        set hint ""
        if {[string first . $row] >= 0} {
            set hint " (values.csv names rows as in \[\[spec\]\], not by BENCH.NAME figure)"
        }
        error "corner: no values for row $row$hint"
    }

    # Larger badness is worse
    set chosen ""
    foreach entry [dict get $table $row] {
        set value [dict get $entry number]
        switch -- $kind {
            max    {set badness $value}
            min    {set badness [expr {-$value}]}
            none   {set badness [expr {abs($value)}]}
            window {set badness [expr {max($low - $value, $value - $high)}]}
        }
        if {$chosen eq "" || $badness > $worst_badness} {
            set chosen $entry
            set worst_badness $badness
        }
    }

    lassign [place [dict get $chosen where]] corner sample
    dict create row $row corner $corner sample $sample \
        value [dict get $chosen value] unit [dict get $chosen unit] \
        netlist [dict get $chosen netlist] line [dict get $chosen line]
}

# tclsh meas/corner.tcl VALUES.CSV ROW max|min|none|window LOW HIGH
if {[info script] eq $::argv0} {
    try {
        if {[llength $::argv] < 3} {
            error "usage: corner.tcl VALUES.CSV ROW max|min|none|window LOW HIGH"
        }
        lassign $::argv path row kind
        set found [corner::worst [corner::load $path] $row $kind {*}[lrange $::argv 3 end]]
    } on error message {
        puts stderr "corner.tcl: $message"
        exit 1
    }
    puts [join [lmap key {row corner sample value} {dict get $found $key}]]
}
