# ======================================================================
# corner.test  Worst corner and sample picked from values.csv
# ======================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case {name} {
    file join $::tests_dir cases $name
}

# Returns {corner sample value}
proc pick {name row kind args} {
    set found [corner::worst [corner::load [case $name]] $row $kind {*}$args]
    list [dict get $found corner] [dict get $found sample] [dict get $found value]
}

# The same entries with the worst first, then with the worst last
proc both {row kind args} {
    list [pick values_worst_first.csv $row $kind {*}$args] \
        [pick values_worst_last.csv $row $kind {*}$args]
}

proc copy_with {name text} {
    set path [file join [scratch] $name]
    write_text $path $text
    return $path
}

proc run_corner {args} {
    set code [catch {exec [info nameofexecutable] [file join $::meas_dir corner.tcl] {*}$args} \
        message]
    list $code $message
}

# ----------------------------------------------------------------------
# Limit kinds, worst first and worst last
# ----------------------------------------------------------------------

test corner-1.1 {max picks the largest value, not the largest magnitude} -body {
    both pedestal max
} -result {{ff_cold - 0.0047} {ff_cold - 0.0047}}

test corner-1.2 {min picks the smallest value, not the smallest magnitude} -body {
    both tail_headroom min
} -result {{ss_cold - -42.5} {ss_cold - -42.5}}

test corner-1.3 {a signed window picks the least margin of either sign} -body {
    list [both held_error window -1.5 1.5] [both held_error_model window -1.5 1.5]
} -result {{{ss_cold - -1.2} {ss_cold - -1.2}} {{tt 3 1.3} {tt 3 1.3}}}

test corner-1.4 {an uneven window is not the largest magnitude} -body {
    both untrimmed_offset window -2.0 5.0
} -result {{tt 1 -2.9} {tt 1 -2.9}}

test corner-1.5 {no limit picks the largest magnitude and keeps its sign} -body {
    list [both trim_inl none] [both untrimmed_offset none]
} -result {{{tt 8 -0.134} {tt 8 -0.134}} {{tt 2 3.4} {tt 2 3.4}}}

test corner-1.6 {each kind reads the same entries its own way} -body {
    lmap kind {max min none} {pick values_worst_first.csv held_error $kind}
} -result {{tt - 0.9} {ss_cold - -1.2} {ss_cold - -1.2}}

# ----------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------

test corner-2.1 {equal values give the first entry under every kind} -body {
    lmap kind {max min none} {pick values_ties.csv latch_hold $kind}
} -result {{tt - 1.0} {tt - 1.0} {tt - 1.0}}

test corner-2.2 {a tie after a smaller value keeps the earlier corner} -body {
    pick values_ties.csv settling max
} -result {ss_hot - 0.135}

test corner-2.3 {a tie across signs keeps the first, compared as numbers} -body {
    list [pick values_ties.csv held_error window -1.5 1.5] [pick values_ties.csv held_error none]
} -result {{ss_hot - -0.8} {ss_hot - -0.8}}

# ----------------------------------------------------------------------
# Corners, samples and swept conditions
# ----------------------------------------------------------------------

test corner-3.1 {a window over four corners of three samples each} -body {
    pick values_spread.csv held_error_model window -1.5 1.5
} -result {ss_cold 2 -1.31}

test corner-3.2 {max and min over the same samples keep corner and sample together} -body {
    list [pick values_spread.csv held_error_model max] [pick values_spread.csv held_error_model min]
} -result {{ff_cold 3 1.30} {ss_cold 2 -1.31}}

test corner-3.3 {an uneven window moves the worst to the nearer bound} -body {
    pick values_spread.csv held_error_model window -2.0 1.5
} -result {ff_cold 3 1.30}

test corner-3.4 {a swept condition stays with its corner} -body {
    list [pick values_spread.csv held_error_planted_offset max] \
        [pick values_spread.csv held_error_planted_offset min]
} -result {{tt,offset_mv=9.0 - 0.163} {tt,offset_mv=-5.7 - 0.032}}

test corner-3.5 {a condition and a sample in one entry} -body {
    list [pick values_spread.csv held_error_supply max] [pick values_spread.csv held_error_supply min]
} -result {{tt,vdd=1.98 1 0.58} {tt,vdd=1.62 1 0.31}}

test corner-3.6 {a sample number of two digits} -body {
    pick values_spread.csv trim_dnl max
} -result {tt 12 0.176}

test corner-3.7 {the result carries unit, netlist and line of a CRLF file} -body {
    set found [corner::worst [corner::load [case values_spread.csv]] trim_dnl max]
    dict filter $found key unit netlist line
} -result {unit LSB netlist schematic line 26}

# ----------------------------------------------------------------------
# Files that must fail
# ----------------------------------------------------------------------

test corner-4.1 {a missing file fails} -body {
    corner::load [case values_missing.csv]
} -returnCodes error -match glob -result {corner: no such file: */values_missing.csv}

test corner-4.2 {a last line cut short fails} -body {
    corner::load [case values_truncated.csv]
} -returnCodes error -match glob \
    -result {corner: */values_truncated.csv: the last line has no line end, the file is truncated}

test corner-4.3 {a cut line that kept its line end fails} -body {
    set chan [open [case values_truncated.csv]]
    set text [read $chan]
    close $chan
    corner::load [copy_with values.csv $text]
} -returnCodes error -match glob -result {corner: */values.csv: line 4 has 2 fields, expected 5}

test corner-4.4 {a wrong header fails} -body {
    corner::load [case values_header.csv]
} -returnCodes error -match glob -result {corner: */values_header.csv: header is "row,corner,value,unit,netlist", expected "row,where,value,unit,netlist"}

test corner-4.5 {a text in the value column fails} -body {
    corner::load [case values_text.csv]
} -returnCodes error -match glob \
    -result {corner: */values_text.csv: line 3: value "84.538dB" of sfdr is not a finite number}

test corner-4.6 {values that Tcl alone would read as numbers fail} -body {
    lmap value {nan inf 0x10 {} { 1.0} 1e999 08a} {
        set path [copy_with values.csv "row,where,value,unit,netlist\nsfdr,tt,$value,dB,layout"]
        list [catch {corner::load $path} message] [string match {*is not a finite number} $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test corner-4.7 {a blank file fails} -body {
    corner::load [copy_with values.csv ""]
} -returnCodes error -match glob -result {corner: */values.csv: header is "", expected *}

test corner-4.8 {an empty file fails} -body {
    set path [file join [scratch] values.csv]
    close [open $path w]
    corner::load $path
} -returnCodes error -match glob -result {corner: */values.csv: empty file, no header}

test corner-4.9 {an unclosed quote fails} -body {
    corner::load [copy_with values.csv "row,where,value,unit,netlist\nheld_error,\"tt sample 1,0.1,mV,layout"]
} -returnCodes error -match glob -result {corner: */values.csv: line 2 has an unclosed quote}

test corner-4.10 {an unknown netlist fails} -body {
    corner::load [copy_with values.csv "row,where,value,unit,netlist\nheld_error,tt,0.1,mV,extracted"]
} -returnCodes error -match glob -result {corner: */values.csv: line 2: netlist "extracted" is none of *}

test corner-4.11 {a row with no values fails} -body {
    pick values_worst_first.csv sfdr min
} -returnCodes error -result {corner: no values for row sfdr}

test corner-4.12 {a file with a header only has no values for any row} -body {
    corner::worst [corner::load [copy_with values.csv "row,where,value,unit,netlist"]] held_error max
} -returnCodes error -result {corner: no values for row held_error}

test corner-4.13 {a figure name is not a row name} -body {
    pick values_spread.csv model.held_error_mv max
} -returnCodes error -match glob -result {corner: no values for row model.held_error_mv (values.csv names rows *}

test corner-4.14 {a where field of a statistic row fails when picked} -body {
    set path [copy_with values.csv "row,where,value,unit,netlist\nyield,\"tt, mean of 20 samples\",0.95,,layout"]
    corner::worst [corner::load $path] yield min
} -returnCodes error -result {corner: where "tt, mean of 20 samples" is not a corner, conditions and sample}

test corner-4.15 {limit kinds and bounds are checked} -body {
    set table [corner::load [case values_worst_first.csv]]
    lmap limit {bogus {window 1.5} {window 1.5 -1.5} {window -1.5 x} {max 1.5} {}} {
        catch {corner::worst $table held_error {*}$limit}
    }
} -result {1 1 1 1 1 1}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

test corner-5.1 {one line for a window} -body {
    run_corner [case values_spread.csv] held_error_model window -1.5 1.5
} -result {0 {held_error_model ss_cold 2 -1.31}}

test corner-5.2 {one line for a swept row} -body {
    run_corner [case values_spread.csv] held_error_planted_offset max
} -result {0 {held_error_planted_offset tt,offset_mv=9.0 - 0.163}}

test corner-5.3 {a missing file exits with an error} -body {
    lassign [run_corner [case values_missing.csv] held_error max] code message
    list $code [string match {corner.tcl: corner: no such file: *} $message]
} -result {1 1}

test corner-5.4 {a missing limit kind exits with the usage} -body {
    lassign [run_corner [case values_spread.csv] trim_dnl] code message
    list $code [string match {corner.tcl: usage: *} $message]
} -result {1 1}

tidy
cleanupTests
