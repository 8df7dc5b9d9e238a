# ======================================================================
# model_runs.tcl  Block runs and simulation of the real-number model
# ======================================================================

source [file join [file dirname [info script]] command.tcl]
source [file join $command::root meas wake.tcl]

namespace eval model {
    variable sources {rtl/trim_sar.sv model/decant_hold_model.sv model/bench_phases.sv model/model_bench.sv}
}

# ----------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------

# Static hold over the codes and output levels, the hold block switching
# at codes 32, 0 and 63, its wake from power-down and the latch alone,
# each at the sample's corner and seed
proc model::block_logs {dir} {
    set header [command::header]
    set decks [dict create]
    foreach name {model_dc model_step model_wake model_latch} {
        dict set decks $name [command::deck benches/$name.sp $header]
    }
    foreach code {0 63} {
        dict set decks model_step_$code [command::deck benches/model_step.sp $header {} \
            [list "alter vcode dc = $code"]]
    }
    return [command::run $dir $decks]
}

# x - VCM in mV for each code, half cell off, vout at VCM
proc model::code_errors {log} {
    set errors {}
    for {set code 0} {$code < 64} {incr code} {
        if {![regexp -line "^code $code error_mv (\\S+)\\s*\$" $log -> value]
                || ![string is double -strict $value]} {
            error "model_dc: no error for code $code"
        }
        lappend errors $value
    }
    return $errors
}

proc model::labelled {log label} {
    if {![regexp -line "^$label error_mv (\\S+)\\s*\$" $log -> value]
            || ![string is double -strict $value]} {
        error "model_dc: no error for $label"
    }
    return $value
}

# Time in us from lpd falling (1.751 us in model_wake) to the first held
# value from which every one is within 1.5 mV of the last
proc model::wake_time {log} {
    set reads [wake::reads $log 5]
    set settled [wake::settled $reads 0.0 1.5 [lindex $reads end]]
    if {$settled eq ""} {
        error "model_wake: no settled hold"
    }
    return [expr {($settled - 1.751e-6) * 1e6}]
}

# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

# Held span in mV between codes 0 and 63 of the switching hold. The mean
# of the 0.4 and 1.2 V holds is taken, because at the ends of the code
# range the 0.8 V hold of the first periods still settles from the start.
proc model::held_span {logs} {
    set span 0.0
    foreach name {low_error_mv high_error_mv} {
        set span [expr {$span + ([command::figure [dict get $logs model_step_63] $name]
                                 - [command::figure [dict get $logs model_step_0] $name]) / 2.0}]
    }
    return $span
}

# Parameter lines of the model from the block logs:
#   offset     x - VCM at code 32, half off, vout at VCM (dc)
#   trim_K     offset less the error at code K (dc)
#   half       error change when the half cell turns on, at code 32 (dc)
#   beta       share of vout on x in the ac run, for the loop bandwidth
#   held_beta  error span from code 0 to 63 (dc) over the held span
#   open_gain  0.8 V of output over the change of x - VCM from 0.4 to 1.2 V (dc)
#   gain       the same from the held errors of the switching hold, which
#              include the bias's memory of earlier samples
#   pedestal   the rest of the held error at 0.8 V: the S_x step and any
#              offset that only the switching hold shows
#   wake       lpd falling to the first settled hold (model_wake)
proc model::lines {logs} {
    set dc     [dict get $logs model_dc]
    set errors [code_errors $dc]
    set offset [lindex $errors 32]
    set beta   [command::figure $dc beta]
    set low    [labelled $dc "level 0.4"]
    set high   [labelled $dc "level 1.2"]
    if {$low - $high <= 0} {
        error "model_dc: the error does not fall with the output level ($low, $high mV)"
    }

    # The held value carries the trim about 1% higher than the ac share
    # gives. Between S_r and S_x opening, vout and the first stage drift by
    # amounts that follow the residual, and x keeps the charge they couple
    # onto it (mostly through flip_hold's x to vout coupling), so held_beta
    # is read from the switching hold at both ends of the code range.
    set span [held_span $logs]
    if {$span <= 0} {
        error "model_step: the held error does not rise from code 0 to 63 ($span mV)"
    }
    set held_beta [expr {([lindex $errors 63] - [lindex $errors 0]) / $span}]

    set step       [dict get $logs model_step]
    set held_mid   [command::figure $step mid_error_mv]
    set held_slope [expr {([command::figure $step low_error_mv]
                           - [command::figure $step high_error_mv]) / 800.0}]
    if {abs($held_slope) < 1e-9} {
        set held_slope 1e-9
    }
    set gain [expr {1.0 / ($beta * $held_slope)}]
    set pedestal [expr {$held_mid - $offset / $held_beta + 250.0 / ($gain * $beta)}]
    set latch [dict get $logs model_latch]

    set lines [list \
        [list vdd_v       [command::env SIGNOFF_VDD]] \
        [list offset_mv   $offset] \
        [list half_mv     [expr {$offset - [labelled $dc half]}]] \
        [list gain        $gain] \
        [list open_gain   [expr {800.0 / ($low - $high)}]] \
        [list gbw_mhz     [command::figure $dc gbw_mhz]] \
        [list beta        $beta] \
        [list held_beta   $held_beta] \
        [list pedestal_mv $pedestal] \
        [list latch_mv    [command::figure $latch latch_mv]] \
        [list latch_sense [command::figure $latch latch_sense]] \
        [list wake_us     [wake_time [dict get $logs model_wake]]]]
    for {set code 0} {$code < 64} {incr code} {
        lappend lines [list [format trim_%02d_mv $code] \
            [expr {$offset - [lindex $errors $code]}]]
    }
    return $lines
}

# Runs the blocks and writes model.params in dir; returns its path
proc model::parameters {dir} {
    set path [file join $dir model.params]
    set handle [open $path w]
    foreach line [lines [block_logs $dir]] {
        puts $handle [format "%-12s %.6g" {*}$line]
    }
    close $handle
    return $path
}

# ----------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------

# Compiles the model with trim_sar once into dir
proc model::image {dir} {
    variable sources
    set image [file join $dir model_bench.vvp]
    if {![file exists $image]} {
        set paths {}
        foreach source $sources {
            lappend paths [file join $command::root $source]
        }
        exec iverilog -g2012 -s model_bench -o $image {*}$paths
    }
    return $image
}

# The model's log: the power-up search, or holds of a forced code
proc model::simulate {dir params {code {}}} {
    set arguments [list +params=$params]
    if {$code ne ""} {
        lappend arguments +code=$code
    }
    if {[catch {exec vvp -n [image $dir] {*}$arguments 2>@1} log]} {
        error "model run failed: $log"
    }
    if {[regexp -line {(?i)^.*(vvp error|fatal|^error).*$} $log line]} {
        error "model run failed: $line"
    }
    return $log
}
