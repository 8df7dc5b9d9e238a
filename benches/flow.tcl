# ======================================================================
# flow.tcl  trim_sar through the OpenROAD flow, timed when routed
# ======================================================================

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        fail "[file tail $path] is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The number printed as "name = number" in text
proc figure {text name source} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]
            || ![string is double -strict $value]} {
        fail "$source has no number for $name"
    }
    return $value
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set; run this bench through signoff"
}
set dir     [file normalize $env(SIGNOFF_DIR)]
set work    [file join $dir orfs]
set results [file join $work results sky130hd trim_sar base]
set logs    [file join $work logs sky130hd trim_sar base]
file mkdir $dir
file delete -force $work

# ----------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------

set make [list make -f flow/flow.mk FLOW_WORK=$work]

if {[catch {exec {*}$make flow > [file join $dir flow.log] 2>@1}]} {
    fail "the flow failed (flow.log)"
}

# Corners and Liberty as the flow read them
proc setting {name} {
    global make dir
    if {[catch {exec {*}$make -s flow-print-$name 2>@1} text]
            || ![regexp -line "^$name: (.*)\$" $text -> value]
            || [string trim $value] eq ""} {
        fail "the flow has no value for $name"
    }
    return [string trim $value]
}

set corners [setting CORNERS]

# ----------------------------------------------------------------------
# Routed timing, one corner a session
# ----------------------------------------------------------------------

set setup {}
set hold  {}
set late  {}
set early {}
set antenna_nets {}
foreach corner $corners {
    set env(FLOW_RESULTS) $results
    set env(FLOW_CORNER)  $corner
    set env(FLOW_LIBERTY) [setting [string toupper $corner]_LIB_FILES]
    set env(FLOW_REPORTS) $dir
    set log [file join $dir timing_$corner.log]
    if {[catch {exec openroad -no_init -threads 1 -exit flow/report.tcl > $log 2>@1}]} {
        fail "timing at $corner failed ([file tail $log])"
    }
    set text [slurp $log]
    lappend setup        [figure $text setup_slack_ns $log]
    lappend hold         [figure $text hold_slack_ns $log]
    lappend late         [figure $text derate_late_pct $log]
    lappend early        [figure $text derate_early_pct $log]
    lappend antenna_nets [figure $text antenna_nets $log]
}

# ----------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------

# The timer's ratio must agree with the derate in the flow's final SDC, so
# that a derate dropped by any stage of the flow shows.
set sdc [slurp [file join $results 6_final.sdc]]
if {![regexp -line {^set_timing_derate\s+-early\s+(\S+)\s*$} $sdc -> sdc_early]
        || ![regexp -line {^set_timing_derate\s+-late\s+(\S+)\s*$} $sdc -> sdc_late]} {
    fail "6_final.sdc sets no early and late derate"
}
set sdc_pct [expr {min((1.0 - $sdc_early) * 100.0, ($sdc_late - 1.0) * 100.0)}]
set derate_pct [tcl::mathfunc::min {*}$late {*}$early]
if {abs($derate_pct - $sdc_pct) > 0.01} {
    fail "the timer applied $derate_pct% but 6_final.sdc gives $sdc_pct%"
}

# ----------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------

set metrics [slurp [file join $logs 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $metrics -> drc_errors]} {
    fail "5_2_route.json has no detailed-routing DRC count"
}
set violations [expr {$drc_errors + [tcl::mathfunc::max {*}$antenna_nets]}]

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "violations = $violations"
puts "derate_pct = [format %g [expr {round($derate_pct * 100) / 100.0}]]"
