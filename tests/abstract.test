# ======================================================================
# abstract.test  Coverage and pins of a LEF abstract
# ======================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname $tests_dir] meas abstract.tcl]

set half [file join $tests_dir cases abstract_half.lef]

proc write_lef {text} {
    set path [file join [scratch] case.lef]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

proc case_text {} {
    set handle [open $::half]
    set text [read $handle]
    close $handle
    return $text
}

test abstract-1.1 {met2 open where neither pin nor obstruction lies} -body {
    dict get [abstract::open_percent [abstract::load $half] met2] met2
} -match within -result {47.5 1e-9}

test abstract-1.2 {a full obstruction leaves nothing open} -body {
    dict get [abstract::open_percent [abstract::load $half] met3] met3
} -match within -result {0.0 1e-9}

test abstract-1.3 {a layer with no shape is all open} -body {
    dict get [abstract::open_percent [abstract::load $half] met5] met5
} -match within -result {100.0 1e-9}

test abstract-1.4 {a pin narrower than its layer's minimum is counted} -body {
    llength [abstract::narrow_pins [abstract::load $half]]
} -result 1

test abstract-1.5 {a port with no pin is listed} -body {
    abstract::missing_pins [abstract::load $half] ".subckt half a b c\n.ends" half
} -result c

test abstract-2.1 {no SIZE fails} -body {
    abstract::load [write_lef [string map {{SIZE 10.000 BY 4.000 ;} {}} [case_text]]]
} -returnCodes error -match glob -result {*has no SIZE*}

test abstract-2.2 {a garbled RECT fails} -body {
    abstract::load [write_lef [string map {{RECT 0.000 2.000 10.000 4.000 ;} {RECT 0.000 2.000 10.000 ;}} [case_text]]]
} -returnCodes error -match glob -result {*unreadable line*}

test abstract-2.3 {a netlist without the cell fails} -body {
    abstract::missing_pins [abstract::load $half] ".subckt other a\n.ends" half
} -returnCodes error -match glob -result {*no subcircuit half*}

tidy
cleanupTests
