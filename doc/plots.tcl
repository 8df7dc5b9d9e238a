# ======================================================================
# plots.tcl  Datasheet plots from a sign-off run
# ======================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root meas rawfile.tcl]
source [file join $root meas sfdr.tcl]
source [file join $root meas ladder.tcl]

set corners {tt ss_hot ss_cold ff_cold}
set inputs  {0.4 0.8 1.2}
set seeds   20
set codes   64

set sample_count 128
set fundamental  11
set sample_rate  2e6

# The settle bench measures 200 ns after each hold edge against the end of
# that hold. Its times are repeated here, so both must change together.
set settle_edges {{2.2412e-6 3.95e-6} {4.2412e-6 5.95e-6}}
set settle_after 200e-9

set terminal {set terminal pngcairo size 640,400 font "sans,9" linewidth 1.2 noenhanced}

# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

proc need {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

proc slurp {path} {
    set channel [open [need $path]]
    set text [read $channel]
    close $channel
    return $text
}

# values.csv rows as a dict of "row,where" to value
proc values {path} {
    set table [dict create]
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header \"[lindex $lines 0]\""
    }
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value
        dict set table $row,$where $value
    }
    return $table
}

proc figure {table row where} {
    if {![dict exists $table $row,$where]} {
        error "values.csv holds no $row at $where"
    }
    dict get $table $row,$where
}

# A plotted figure must read as the run reported it, to the printed digits
proc agree {label format ours theirs} {
    if {[format $format $ours] ne [format $format $theirs]} {
        error "$label: [format $format $ours] from the raw data,\
            [format $format $theirs] in the run"
    }
}

proc block {name rows} {
    if {![llength $rows]} {
        error "no data for $name"
    }
    return "\$$name << EOD\n[join $rows \n]\nEOD\n"
}

proc gnuplot {png script} {
    file delete $png
    exec -ignorestderr gnuplot << "$::terminal\nset output '$png'\n$script"
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
}

# ----------------------------------------------------------------------
# Held error over the input range
# ----------------------------------------------------------------------

proc held_error_plot {run} {
    set spec [file join $run decant-hold spec]
    set table [values [file join $spec values.csv]]
    set data ""
    set plots {}
    set index 0
    foreach corner $::corners {
        set path [file join $spec convert $corner convert.errors]
        set errors [regexp -all -inline {\S+} [slurp $path]]
        if {[llength $errors] != [llength $::inputs]} {
            error "$path: want [llength $::inputs] errors, found \"[join $errors]\""
        }
        rawfile::numbers $path $errors
        agree "largest held error at $corner" %.4f [ladder::largest $errors] \
            [figure $table function_corners $corner]
        append data [block error_$corner [lmap input $::inputs error $errors {list $input $error}]]
        lappend plots "\$error_$corner using 1:2 with linespoints pointtype [expr {$index + 5}]\
            pointsize 1.3 title '$corner'"
        incr index
    }

    set largest [ladder::largest [concat {*}[lmap corner $::corners {figure $table function_corners $corner}]]]
    list "largest held error [format %.4f $largest] mV" "$data
set xlabel 'Input (V)'
set ylabel 'Held error after trim (mV)'
set xrange \[0.3:1.3\]
set xtics ([join $::inputs {, }])
set yrange \[*<0:0<*\]
set grid
set key bottom left
plot [join $plots {, }]"
}

# ----------------------------------------------------------------------
# Held values after a wake from power-down
# ----------------------------------------------------------------------

# The wake bench lets pd fall at 23 us and prints every held value
proc wake_plot {run} {
    set spec [file join $run decant-hold spec]
    set table [values [file join $spec values.csv]]
    set data ""
    set plots {}
    set index 0
    foreach corner $::corners {
        set log [slurp [file join $spec wake $corner wake.log]]
        set points {}
        foreach {line time error} [regexp -all -line -inline {^read (\S+) error_mv (\S+)\s*$} $log] {
            rawfile::numbers $corner [list $time $error]
            if {$time > 23e-6} {
                lappend points [list [format %.2f [expr {($time - 23e-6) * 1e6}]] $error]
            }
        }
        if {[llength $points] != 11} {
            error "wake at $corner: want 11 held values after pd falls, found [llength $points]"
        }
        append data [block wake_$corner $points]
        lappend plots "\$wake_$corner using 1:2 with linespoints pointtype [expr {$index + 5}]\
            pointsize 1.3 title '$corner'"
        incr index
    }

    set slowest [ladder::largest [lmap corner $::corners {figure $table wake_time $corner}]]
    list "slowest wake [format %.2f $slowest] us" "$data
set xlabel 'Time after pd falls (us)'
set ylabel 'Held error at 0.8 V, 7.5 mV planted (mV)'
set xrange \[0:6\]
set yrange \[-3:3\]
set arrow from 0,1.5 to 6,1.5 nohead dashtype 2
set arrow from 0,-1.5 to 6,-1.5 nohead dashtype 2
set arrow from 2,-3 to 2,3 nohead dashtype 3
set grid
set key bottom right
plot [join $plots {, }]"
}

# ----------------------------------------------------------------------
# SFDR spectrum at tt
# ----------------------------------------------------------------------

proc sfdr_plot {run} {
    set spec [file join $run decant-hold spec]
    set folder [file join $spec sfdr tt]
    set raw [rawfile::load [need [file join $folder sfdr.raw]]]
    lassign [rawfile::timing [need [file join $folder sfdr.times]]] start step
    set samples [rawfile::samples $raw v(vout) $start $step $::sample_count]
    set power [sfdr::spectrum $samples]
    set sfdr_db [sfdr::sfdr $samples $::fundamental]
    agree "SFDR at tt" %.3f $sfdr_db [figure [values [file join $spec values.csv]] sfdr tt]

    # Bin 0 holds the mean and is left out
    set signal [lindex $power $::fundamental]
    set bin_khz [expr {1e-3 / ($step * $::sample_count)}]
    set rows {}
    set lowest 0.0
    for {set bin 1} {$bin < [llength $power]} {incr bin} {
        set dbc [sfdr::ratio [lindex $power $bin] $signal]
        set lowest [expr {min($lowest, $dbc)}]
        lappend rows [format "%.4f %.3f" [expr {$bin * $bin_khz}] $dbc]
    }
    set floor [expr {10 * floor($lowest / 10.0) - 10}]

    list "SFDR at tt [format %.3f $sfdr_db] dB" "[block spectrum $rows]
set xlabel 'Frequency (kHz)'
set ylabel 'Power (dBc)'
set xrange \[0:[expr {$::sample_rate / 2e3}]\]
set yrange \[$floor:10\]
set grid
set key top right
set label 1 sprintf('SFDR %.1f dB', $sfdr_db) at graph 0.36, graph 0.75
plot \$spectrum using 1:($floor):(0):(\$2 - $floor) with vectors nohead linewidth 2 title 'held samples, 128 points', \\
     -60 with lines dashtype 2 linecolor rgb 'black' title 'limit, -60 dBc'"
}

# ----------------------------------------------------------------------
# Trim DAC DNL and INL over the seeds
# ----------------------------------------------------------------------

proc linearity_plot {run} {
    set spec [file join $run decant-hold-core spec]
    set table [values [file join $spec values.csv]]
    set dnl_rows {}
    set inl_rows {}
    set worst_dnl 0.0
    set worst_inl 0.0
    for {set seed 1} {$seed <= $::seeds} {incr seed} {
        set folder [file join $spec dnl tt_sample_$seed]
        set raw [rawfile::load [need [file join $folder dnl.raw]]]
        lassign [rawfile::timing [need [file join $folder dnl.times]]] start step
        set levels [rawfile::samples $raw v(out) $start $step $::codes]
        set dnl [ladder::dnl $levels]
        set inl [ladder::inl $levels]
        agree "DNL of seed $seed" %.3f [ladder::largest $dnl] \
            [figure $table trim_dnl "tt sample $seed"]
        set worst_dnl [expr {max($worst_dnl, [ladder::largest $dnl])}]
        set worst_inl [expr {max($worst_inl, [ladder::largest $inl])}]

        set code 1
        foreach value $dnl {
            lappend dnl_rows "$code $value"
            incr code
        }
        set code 0
        foreach value $inl {
            lappend inl_rows "$code $value"
            incr code
        }
        lappend dnl_rows "" ""
        lappend inl_rows "" ""
    }

    set summary [format "largest DNL %.3f LSB and INL %.3f LSB over %d seeds" $worst_dnl $worst_inl $::seeds]
    list $summary "[block dnl [lrange $dnl_rows 0 end-2]][block inl [lrange $inl_rows 0 end-2]]
set multiplot layout 2,1
set grid
set xrange \[0:63\]
set xtics 8
set yrange \[-0.6:0.6\]
set ytics 0.25
set key off
set ylabel 'DNL (LSB)'
set format x ''
set lmargin 9
set bmargin 0.5
plot for \[seed=0:[expr {$::seeds - 1}]\] \$dnl index seed with points pointtype 7 pointsize 0.35 linecolor rgb '#600050A0', \\
     0.5 with lines dashtype 2 linecolor rgb 'black', \\
     -0.5 with lines dashtype 2 linecolor rgb 'black'
set ylabel 'INL (LSB)'
set xlabel 'Code'
set format x '%g'
set tmargin 0.5
set bmargin 3
plot for \[seed=0:[expr {$::seeds - 1}]\] \$inl index seed with lines linecolor rgb '#60A03000'
unset multiplot"
}

# ----------------------------------------------------------------------
# Settling after the hold edge
# ----------------------------------------------------------------------

proc settle_plot {folder} {
    set raw [rawfile::load [need [file join $folder settle.raw]]]
    set errors [regexp -all -inline {\S+} [slurp [file join $folder settle.errors]]]
    if {[llength $errors] != [llength $::settle_edges]} {
        error "$folder/settle.errors: want [llength $::settle_edges] errors, found \"[join $errors]\""
    }
    set time [lindex [dict get $raw columns] 0]
    set vout [rawfile::vector $raw v(vout)]

    set data ""
    set plots_v {}
    set plots_e {}
    set largest 0.0
    foreach edge $::settle_edges run_error $errors name {rise fall} {
        lassign $edge edge_time end_time
        set final [rawfile::at $raw v(vout) $end_time]
        set error_mv [expr {1e3 * ([rawfile::at $raw v(vout) [expr {$edge_time + $::settle_after}]] - $final)}]
        rawfile::numbers $folder/settle.errors [list $run_error]
        if {abs($error_mv - $run_error) > 0.002} {
            error "settling error, $name: [format %.4f $error_mv] mV from the raw data,\
                $run_error mV in the run"
        }
        set largest [expr {max($largest, abs($error_mv))}]

        set rows {}
        foreach t $time v $vout {
            set after [expr {($t - $edge_time) * 1e9}]
            if {$after >= -20 && $after <= 400} {
                lappend rows [format "%.3f %.6f %.5f" $after $v [expr {1e3 * ($v - $final)}]]
            }
        }
        append data [block $name $rows]
        set label [expr {$name eq "rise" ? "1.2 V held" : "0.4 V held"}]
        lappend plots_v "\$$name using 1:2 with lines title '$label'"
        lappend plots_e "\$$name using 1:3 with lines title '$label'"
    }

    list "settling error [format %.3f $largest] mV" "$data
set multiplot layout 2,1
set grid
set xrange \[-20:400\]
set lmargin 9
set key center right opaque
set ylabel 'vout (V)'
set yrange \[0.3:1.3\]
set format x ''
set bmargin 0.5
plot [join $plots_v {, }]
set ylabel 'Error (mV)'
set xlabel 'Time after the hold edge (ns)'
set format x '%g'
set yrange \[-2:2\]
set tmargin 0.5
set bmargin 3
set key bottom right opaque
set arrow 1 from 200, 1 to 400, 1 nohead dashtype 2 linecolor rgb 'black'
set arrow 2 from 200, -1 to 400, -1 nohead dashtype 2 linecolor rgb 'black'
set arrow 3 from 200, -1 to 200, 1 nohead dashtype 2 linecolor rgb 'black'
set label 1 'limit' at 205, 1.3
plot [join $plots_e {, }]
unset multiplot"
}

# ----------------------------------------------------------------------
# Trim carried across temperature
# ----------------------------------------------------------------------

proc cal_sweep_plot {path} {
    set series [dict create]
    set corner ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^cal_sweep (\S+):} $line -> corner]} {
            continue
        }
        if {![string match "trim at*" $line]} {
            continue
        }
        if {![regexp {^trim at\s+(-?\d+) C, hold at\s+(-?\d+) C, offset ([-+]?[\d.]+) mV: code \d+, error [-+]?[\d.]+ mV at trim, ([-+]?[\d.]+) mV held$} \
                $line -> trim_temp hold_temp offset held]} {
            error "$path: line does not parse: \"$line\""
        }
        if {$corner eq ""} {
            error "$path: a result comes before its cal_sweep line"
        }
        set process [lindex [split $corner _] 0]
        dict lappend series "$process, trim at $trim_temp C, hold at $hold_temp C" "$offset $held"
    }
    if {[dict size $series] == 0} {
        error "$path: no results"
    }

    set data ""
    set plots {}
    set index 0
    set count [dict size $series]
    foreach name [dict keys $series] {
        set shift [expr {0.5 * ($index - ($count - 1) / 2.0)}]
        set rows [lmap row [dict get $series $name] {
            lassign $row offset held
            list [expr {$offset + $shift}] $held
        }]
        append data [block series_$index $rows]
        lappend plots "\$series_$index using 1:2 with impulses linewidth 3 linecolor [expr {$index + 1}] notitle,\
            \$series_$index using 1:2 with points pointtype 7 linecolor [expr {$index + 1}] title '$name'"
        incr index
    }

    set results [llength [concat {*}[dict values $series]]]
    list "$results cal-sweep results" "$data
set xlabel 'Planted offset (mV)'
set ylabel 'Held error at 0.8 V (mV)'
set xrange \[-10:10\]
set xtics (-7.5, 0, 7.5)
set yrange \[-2:2.4\]
set grid ytics
set key top left font ',8' maxrows 2
set xzeroaxis
plot [join $plots {, }], \\
     1.5 with lines dashtype 2 linecolor rgb 'black' title 'limit', \\
     -1.5 with lines dashtype 2 linecolor rgb 'black' notitle"
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

# tclsh doc/plots.tcl ?RUN? ?SETTLE?
try {
    if {[llength $argv] > 2} {
        error "usage: tclsh doc/plots.tcl ?RUN? ?SETTLE?"
    }
    set run [lindex $argv 0]
    if {$run eq ""} {
        set run build/signoff
    }
    set settle [lindex $argv 1]
    if {$settle eq ""} {
        set settle [file join $run decant-hold spec settle tt]
    }
    if {![file isdirectory $run]} {
        error "no run folder $run"
    }
    if {[catch {exec gnuplot --version} version]} {
        error "gnuplot does not run: $version"
    }

    # Every input is read, and every picture drawn to a scratch name, before
    # the first picture is replaced, so a failed run leaves no mixture of
    # old and new pictures.
    set plots [dict create \
        held_error.png     [held_error_plot $run] \
        sfdr_spectrum.png  [sfdr_plot $run] \
        trim_linearity.png [linearity_plot $run] \
        settling.png       [settle_plot $settle] \
        wake.png           [wake_plot $run] \
        cal_sweep.png      [cal_sweep_plot [file join $root runs cal-sweep.txt]]]

    dict for {name plot} $plots {
        gnuplot [file join $here $name.part] [lindex $plot 1]
    }
    dict for {name plot} $plots {
        set png [file join $here $name]
        file rename -force $png.part $png
        puts "$name, [file size $png] bytes: [lindex $plot 0]"
    }
} on error message {
    file delete {*}[glob -nocomplain -directory $here *.png.part]
    puts stderr "plots.tcl: $message"
    exit 1
}

