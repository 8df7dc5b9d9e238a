# ======================================================================
# couplings.test  Coupling report and wire loads of the macro
# ======================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set script [file join [file dirname $tests_dir] layout couplings.tcl]
set cases  [file join $tests_dir cases couplings]

proc run_couplings {folder} {
    set output [file join [scratch] wires.inc]
    set report [exec tclsh $::script $folder $output case]
    set handle [open $output]
    set wires [read $handle]
    close $handle
    return [list $report $wires]
}

proc wire_load {wires net} {
    regexp -line "^CW\\S+\\s+$net\\s+0\\s+(\\S+)f\$" $wires -> value
    return $value
}

# A copy of the cases with one file rewritten
proc altered_cases {name from to} {
    set folder [scratch]
    foreach path [glob -directory $::cases *.spice] {
        file copy $path $folder
    }
    set path [file join $folder $name]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $folder
}

test couplings-1.1 {x's routing load is the macro's total less both blocks'} -body {
    lassign [run_couplings $cases] report wires
    wire_load $wires x
} -result 3.25

test couplings-1.2 {vcm joins four blocks' ports} -body {
    lassign [run_couplings $cases] report wires
    wire_load $wires vcm
} -result 2.00

test couplings-1.3 {a and vout} -body {
    lassign [run_couplings $cases] report wires
    list [wire_load $wires a] [wire_load $wires vout]
} -result {1.00 2.00}

test couplings-1.4 {a switched net's coupling to x is all routing} -body {
    lassign [run_couplings $cases] report wires
    regexp -line {^\s+g2\s+0\.2500\s+0\.0000\s+0\.2500\s+switched$} $report
} -result 1

test couplings-1.5 {a block's own coupling is not counted as routing} -body {
    lassign [run_couplings $cases] report wires
    regexp -line {^\s+vout\s+0\.5000\s+0\.5000\s+0\.0000$} $report
} -result 1

test couplings-2.1 {a garbled value fails} -body {
    run_couplings [altered_cases ota_core.spice "inn vss 1e-15" "inn vss 1fF"]
} -returnCodes error -match glob -result {*is not a number*}

test couplings-2.2 {a missing block extraction fails} -body {
    set folder [altered_cases latch.spice x x]
    file delete [file join $folder latch.spice]
    run_couplings $folder
} -returnCodes error -match glob -result {*latch.spice*}

test couplings-2.3 {a net with no capacitance fails} -body {
    run_couplings [altered_cases bias.spice "vcm vss" "vlo vss"]
} -returnCodes error -match glob -result {*no capacitance on net vcm*}

test couplings-2.4 {a macro net smaller than its blocks fails} -body {
    run_couplings [altered_cases decant_hold_analog.spice "vbp vss 3e-15" "vbp vss 1e-15"]
} -returnCodes error -match glob -result {*net vbp has less capacitance*}

test couplings-3.1 {the largest switched coupling skips exempt nets} -body {
    source [file join [file dirname $tests_dir] meas capacitance.tcl]
    set caps [capacitance::parse "C0 x g1e 3e-16\nC1 x g2 1e-16\nC2 x g1 2e-16\nC3 x vss 1e-14" case]
    lassign [capacitance::largest $caps x {g1 g1e g2} {g1e}] net value
    list $net [format %.3f [expr {$value * 1e15}]]
} -result {g1 0.200}

test couplings-3.2 {the same couplings in another order} -body {
    set caps [capacitance::parse "C2 x g1 2e-16\nC1 x g2 1e-16\nC0 x g1e 3e-16\nC3 x vss 1e-14" case]
    lindex [capacitance::largest $caps x {g1 g1e g2} {g1e}] 0
} -result g1

test couplings-3.3 {only one subcircuit is read} -body {
    set text ".subckt other a\nC0 x g2 5e-15\n.ends other\n.subckt macro x\nC0 x g2 1e-16\n.ends macro"
    set caps [capacitance::parse $text case macro]
    expr {[capacitance::between $caps x g2] * 1e15}
} -match within -result {0.1 1e-9}

tidy
cleanupTests
