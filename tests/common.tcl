# ======================================================================
# common.tcl  Shared setup of the measurement tests
# ======================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set meas_dir [file join [file dirname $tests_dir] meas]
foreach name {rawfile sfdr ladder worst largest netlist corner wake} {
    source [file join $meas_dir $name.tcl]
}

# Expected result is {value tolerance}
customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

# ----------------------------------------------------------------------
# Scratch folders
# ----------------------------------------------------------------------

set scratch_dirs {}

proc scratch {} {
    set base /tmp
    if {[info exists ::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set dir [file join $base meas-test-[pid]-[llength $::scratch_dirs]]
    file delete -force $dir
    file mkdir $dir
    lappend ::scratch_dirs $dir
    return $dir
}

proc tidy {} {
    foreach dir $::scratch_dirs {
        file delete -force $dir
    }
    set ::scratch_dirs {}
}

# ----------------------------------------------------------------------
# Raw file writer
# ----------------------------------------------------------------------

# Columns are lists of equal length, the first one being time
proc write_raw {path names columns {format binary}} {
    set points [llength [lindex $columns 0]]
    set header "Title: measurement test\nDate: none\nPlotname: Transient Analysis\n"
    append header "Flags: real\nNo. Variables: [llength $names]\nNo. Points: $points\n"
    append header "Variables:\n"
    set index 0
    foreach name $names {
        set type [expr {$index == 0 ? "time" : "voltage"}]
        append header "\t$index\t$name\t$type\n"
        incr index
    }
    set chan [open $path wb]
    if {$format eq "binary"} {
        puts -nonewline $chan "${header}Binary:\n"
        for {set point 0} {$point < $points} {incr point} {
            foreach column $columns {
                puts -nonewline $chan [binary format q [lindex $column $point]]
            }
        }
    } else {
        puts -nonewline $chan "${header}Values:\n"
        for {set point 0} {$point < $points} {incr point} {
            set separator " $point"
            foreach column $columns {
                puts $chan "$separator\t[format %.15e [lindex $column $point]]"
                set separator ""
            }
            puts $chan ""
        }
    }
    close $chan
}

proc write_text {path text} {
    set chan [open $path w]
    puts $chan $text
    close $chan
}

# Drops the last bytes of a file
proc truncate {path bytes} {
    set chan [open $path rb]
    set data [read $chan]
    close $chan
    set chan [open $path wb]
    puts -nonewline $chan [string range $data 0 end-$bytes]
    close $chan
}

# ----------------------------------------------------------------------
# Signals and script runs
# ----------------------------------------------------------------------

# Sine at a bin plus an optional harmonic level in dB below it
proc tone {time period count bin {order 3} {below_db ""}} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $bin / ($count * $period)}]
    set value [expr {0.8 + 0.4 * sin($omega * $time)}]
    if {$below_db ne ""} {
        set amplitude [expr {0.4 * 10.0 ** (-$below_db / 20.0)}]
        set value [expr {$value + $amplitude * sin($order * $omega * $time + 0.7)}]
    }
    return $value
}

# Uneven time steps, each sample time included exactly
proc sample_times {start step count} {
    set times 0.0
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + $k * $step}]
        lappend times [expr {$time - 0.61 * $step}] [expr {$time - 0.17 * $step}] $time
    }
    lappend times [expr {$start + $count * $step}]
}

# Returns {exit_code stdout stderr}
proc run_script {name dir} {
    set out [file join $dir stdout.txt]
    set err [file join $dir stderr.txt]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $dir
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::meas_dir $name] >$out 2>$err} \
            message options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    set result [list $code]
    foreach path [list $out $err] {
        set chan [open $path r]
        lappend result [string trim [read $chan]]
        close $chan
    }
    return $result
}
