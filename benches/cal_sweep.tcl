# ======================================================================
# cal_sweep.tcl  Trim at one temperature extreme, hold at the other
# ======================================================================

source [file join [file dirname [info script]] command.tcl]

set dir     [command::env SIGNOFF_DIR]
set offsets {-7.5 0 7.5}
set extreme [dict create -40 125 125 -40]

proc run_name {kind temp offset} {
    return [string map {- m . p} "${kind}_${temp}_${offset}"]
}

# ----------------------------------------------------------------------
# Searches at both extremes
# ----------------------------------------------------------------------

set decks [dict create]
foreach temp [dict keys $extreme] {
    foreach offset $offsets {
        dict set decks [run_name search $temp $offset] \
            [command::deck benches/convert.sp [command::header $temp] {} \
                 [command::plant xdut.xanalog $offset]]
    }
}
set searches [command::run $dir $decks]

# ----------------------------------------------------------------------
# Holds at the opposite extreme with the code carried over
# ----------------------------------------------------------------------

set decks [dict create]
set codes [dict create]
foreach temp [dict keys $extreme] {
    foreach offset $offsets {
        set log  [dict get $searches [run_name search $temp $offset]]
        set code [expr {int([command::figure $log final_code])}]
        dict set codes $temp $offset $code

        set model [command::code_model $dir $code]
        dict set decks [run_name hold $temp $offset] \
            [command::deck benches/cal_hold.sp [command::header [dict get $extreme $temp]] \
                 [list $model] [command::plant xdut.xanalog $offset]]
    }
}
set holds [command::run $dir $decks]

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

set largest 0.0
foreach temp [dict keys $extreme] {
    foreach offset $offsets {
        set trimmed [command::figure [dict get $searches [run_name search $temp $offset]] held_error_mv]
        set held    [command::figure [dict get $holds [run_name hold $temp $offset]] held_error_mv]
        puts [format "trim at %4d C, hold at %4d C, offset %+4.1f mV: code %2d, error %+.3f mV at trim, %+.3f mV held" \
            $temp [dict get $extreme $temp] $offset [dict get $codes $temp $offset] $trimmed $held]
        if {abs($held) > abs($largest)} {
            set largest $held
        }
    }
}
puts "error_mv = [format %.4f [expr {abs($largest)}]]"
