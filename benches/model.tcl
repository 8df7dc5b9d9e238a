# ======================================================================
# model.tcl  Block runs, model parameters and the model's power-up trim
# ======================================================================

source [file join [file dirname [info script]] model_runs.tcl]

set dir [command::env SIGNOFF_DIR]

set params [model::parameters $dir]
set log [model::simulate $dir $params]

foreach name {untrimmed_mv final_code held_error_mv cal_time_us wake_time_us wake_error_mv} {
    puts "$name = [command::figure $log $name]"
}
