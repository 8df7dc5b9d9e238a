# ======================================================================
# planted.tcl  Trim search with an offset planted on the input pair
# ======================================================================

source [file join [file dirname [info script]] command.tcl]

set dir    [command::env SIGNOFF_DIR]
set offset [command::env SIGNOFF_OFFSET_MV]

# convert, with the offset planted on every device of the pair's inverting side
set deck [command::deck benches/convert.sp [command::header] {} \
    [command::plant xdut.xanalog $offset]]
set log [dict get [command::run $dir [dict create planted $deck]] planted]

foreach name {untrimmed_mv final_code held_error_mv cal_time_us} {
    puts "$name = [command::figure $log $name]"
}
puts [exec tclsh [file join $command::root meas largest.tcl] convert.errors range_error_mv 3]
