# ======================================================================
# model_check.tcl  Held values of the model against the transistors
# ======================================================================

source [file join [file dirname [info script]] model_runs.tcl]

set dir [command::env SIGNOFF_DIR]

# ----------------------------------------------------------------------
# Model and its own search
# ----------------------------------------------------------------------

set params [model::parameters $dir]
set found [expr {int([command::figure [model::simulate $dir $params] final_code])}]

# The ends, mid-scale, one code for each bit and the search's own code
set codes [lsort -integer -unique [list 0 1 2 4 8 16 32 63 $found]]

# ----------------------------------------------------------------------
# Transistors holding the same codes
# ----------------------------------------------------------------------

set decks [dict create]
foreach code $codes {
    dict set decks hold_$code [command::deck benches/cal_hold.sp [command::header] \
        [list [command::code_model $dir $code]]]
}
set holds [command::run $dir $decks]

# ----------------------------------------------------------------------
# Differences
# ----------------------------------------------------------------------

set largest 0.0
foreach code $codes {
    set model [model::simulate $dir $params $code]
    set transistors [dict get $holds hold_$code]
    set line [format "code %2d" $code]
    foreach {name level} {low_error_mv 0.4 held_error_mv 0.8 high_error_mv 1.2} {
        set expected [command::figure $transistors $name]
        set modelled [command::figure $model $name]
        set difference [expr {$modelled - $expected}]
        append line [format ", %.1f V: %+.3f mV model, %+.3f mV transistors" \
            $level $modelled $expected]
        if {abs($difference) > abs($largest)} {
            set largest $difference
        }
    }
    puts $line
}
puts "search_code = $found"
puts "diff_mv = [format %.4f [expr {abs($largest)}]]"
