# ======================================================================
# logic.tcl  RTL testbenches of trim_sar in Icarus
# ======================================================================

source [file join [file dirname [info script]] command.tcl]

set dir [command::env SIGNOFF_DIR]

set benches {
    logic_bench {benches/logic_bench.sv rtl/trim_sar.sv model/decant_hold_model.sv model/bench_phases.sv}
    reset_test  {benches/reset_test.sv rtl/trim_sar.sv}
}

# ----------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------

# Each log, with the lines of any misses, is kept as TOP.log in dir
set logs [dict create]
dict for {top sources} $benches {
    set image [file join $dir $top.vvp]
    set log   [file join $dir $top.log]
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources 2>@1} message]} {
        error "$top: compile failed: $message"
    }
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "$top: run failed: $message"
    }
    dict set logs $top [command::slurp $log]
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

foreach {top name} {logic_bench failures logic_bench checks reset_test reset_unknown} {
    set value [command::figure [dict get $logs $top] $name]
    if {![string is integer -strict $value]} {
        error "$top: $name is not a count: $value"
    }
    puts "$name = $value"
}
