# ======================================================================
# wake.tcl  Power-down and wake with a planted offset and its code
# ======================================================================

source [file join [file dirname [info script]] command.tcl]
source [file join $command::root meas wake.tcl]

set dir     [command::env SIGNOFF_DIR]
set offset  7.5
set pd_fall 23.0e-6
set target  1.5
set wake_by 2.0e-6

# ----------------------------------------------------------------------
# Searched code
# ----------------------------------------------------------------------

# The macro in reset at every code, with the offset planted; trim_sar's
# search is then repeated on the signs of vout - VCM that its latch sees.
set deck [command::deck benches/wake_code.sp [command::header] {} \
    [command::plant xdut $offset] dc]
set log [dict get [command::run $dir [dict create wake_code $deck]] wake_code]

foreach {line code value} [regexp -all -line -inline {^code (\d+) residual_mv (\S+)\s*$} $log] {
    set residual($code) $value
}
for {set code 0} {$code < 64} {incr code} {
    if {![info exists residual($code)] || ![string is double -strict $residual($code)]} {
        error "wake_code printed no residual for code $code"
    }
}

set code  32
set trial 32
while {$trial > 0} {
    set keep_bit [expr {$residual($code) < 0}]
    set code [expr {($code & ~$trial) | ($keep_bit ? $trial : 0) | ($trial >> 1)}]
    set trial [expr {$trial >> 1}]
}

# ----------------------------------------------------------------------
# Power-down and wake
# ----------------------------------------------------------------------

set model [command::code_model $dir $code]
set deck [command::deck benches/wake.sp [command::header] [list $model] \
    [command::plant xdut.xanalog $offset]]
set log [dict get [command::run $dir [dict create wake $deck]] wake]

set reads [wake::reads $log 57]

# the first held value from which every one is in, and the worst from the
# wake target on
set settled [wake::settled $reads $pd_fall $target]
if {$settled eq ""} {
    puts "wake_settled = 0"
    set settled [lindex $reads end-1]
} else {
    puts "wake_settled = 1"
}
set worst [wake::worst $reads [expr {$pd_fall + $wake_by - 0.1e-6}]]

puts "searched_code = $code"
puts "pd_current_ua = [command::figure $log pd_current_ua]"
puts "wake_time_us = [format %.3f [expr {($settled - $pd_fall) * 1e6}]]"
puts "wake_error_mv = [format %.4f $worst]"
puts "held_error_before_mv = [format %.4f [lindex $reads [expr {2 * 5 + 1}]]]"
