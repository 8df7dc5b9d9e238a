# ======================================================================
# report.tcl  Routed timing of trim_sar at one corner
# ======================================================================

foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIBERTY FLOW_REPORTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)
set reports $::env(FLOW_REPORTS)

# ----------------------------------------------------------------------
# Routed design
# ----------------------------------------------------------------------

foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_db   [file join $results 6_final.odb]
read_sdc  [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------
# Slacks
# ----------------------------------------------------------------------

set setup [worst_slack -max]
set hold  [worst_slack -min]

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    > [file join $reports timing_$corner.rpt]
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    >> [file join $reports timing_$corner.rpt]

# ----------------------------------------------------------------------
# Derate applied
# ----------------------------------------------------------------------

# The derate is read from the timer: the worst register-to-register arrival
# with the SDC's derate, over the same arrival with none. Every delay on
# such a path, clock tree included, is scaled, so the ratio is the derate.
# Arrivals count from the launching clock edge, which the derate does not
# scale, since pd_sequence launches on the falling edge at half a period.
proc arrival {path_end} {
    set points [get_property $path_end points]
    return [expr {[get_property [lindex $points end] arrival]
                  - [get_property [lindex $points 0] arrival]}]
}

set starts [all_registers -clock_pins]
set ends   [all_registers -data_pins]
foreach side {max min} {
    set path_end [lindex [find_timing_paths -from $starts -to $ends -path_delay $side] 0]
    if {$path_end eq ""} {
        error "no register-to-register path at $corner"
    }
    set from($side)    [get_property $path_end startpoint]
    set to($side)      [get_property $path_end endpoint]
    set derated($side) [arrival $path_end]
}

unset_timing_derate
foreach side {max min} {
    set path_end [lindex [find_timing_paths -from $from($side) -to $to($side) -path_delay $side] 0]
    set plain($side) [arrival $path_end]
}
set late  [expr {($derated(max) / $plain(max) - 1.0) * 100.0}]
set early [expr {(1.0 - $derated(min) / $plain(min)) * 100.0}]

# ----------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------

set antenna_nets [check_antennas -report_file [file join $reports antennas_$corner.log]]

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

puts "corner = $corner"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "derate_late_pct = %.4f" $late]
puts [format "derate_early_pct = %.4f" $early]
puts "antenna_nets = $antenna_nets"
