# ======================================================================
# sfdr.tcl  Spurious-free dynamic range of coherent samples
# ======================================================================

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]

namespace eval sfdr {}

# ----------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------

# One-sided power of bins 0 to N/2, with no window. The mean is left in,
# because a coherent record puts it in bin 0 alone and bin 0 is never
# taken as a spur.
proc sfdr::spectrum {samples} {
    set count [llength $samples]
    if {$count < 8 || $count % 2} {
        error "sfdr: want an even number of samples, at least 8, have $count"
    }
    rawfile::numbers sfdr $samples
    set pi [expr {acos(-1.0)}]
    set power {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set k 0
        foreach sample $samples {
            set phase [expr {2.0 * $pi * (($bin * $k) % $count) / $count}]
            set real [expr {$real + $sample * cos($phase)}]
            set imaginary [expr {$imaginary - $sample * sin($phase)}]
            incr k
        }
        # Bins 0 and N/2 have no mirror image
        set weight [expr {$bin == 0 || 2 * $bin == $count ? 1.0 : 2.0}]
        lappend power [expr {$weight * ($real * $real + $imaginary * $imaginary)}]
    }
    return $power
}

proc sfdr::ratio {signal spur} {
    if {$signal <= 0.0 || $spur <= 0.0} {
        error "sfdr: bin power is zero (signal $signal, spur $spur)"
    }
    expr {10.0 * log10($signal / $spur)}
}

proc sfdr::check {power fundamental} {
    set last [expr {[llength $power] - 1}]
    if {![string is integer -strict $fundamental]
            || $fundamental < 1 || $fundamental >= $last} {
        error "sfdr: fundamental bin $fundamental is not within 1 to [expr {$last - 1}]"
    }
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# Fundamental over the largest other bin from 1 to N/2, in dB
proc sfdr::sfdr {samples fundamental} {
    set power [spectrum $samples]
    check $power $fundamental
    set spur 0.0
    for {set bin 1} {$bin < [llength $power]} {incr bin} {
        if {$bin != $fundamental && [lindex $power $bin] > $spur} {
            set spur [lindex $power $bin]
        }
    }
    ratio [lindex $power $fundamental] $spur
}

# Harmonic below the fundamental, in positive dB, folded about N/2
proc sfdr::harmonic {samples fundamental order} {
    set power [spectrum $samples]
    check $power $fundamental
    set count [llength $samples]
    set bin [expr {($order * $fundamental) % $count}]
    if {$bin > $count / 2} {
        set bin [expr {$count - $bin}]
    }
    if {$bin == 0} {
        error "sfdr: harmonic $order of bin $fundamental falls on DC"
    }
    ratio [lindex $power $fundamental] [lindex $power $bin]
}

# ----------------------------------------------------------------------
# Script mode
# ----------------------------------------------------------------------

if {[info script] eq $::argv0} {
    set count 128
    set fundamental [expr {$::argc > 0 ? [lindex $::argv 0] : 11}]
    set stem [expr {$::argc > 1 ? [lindex $::argv 1] : "sfdr"}]
    try {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        set raw [rawfile::load [file join $::env(SIGNOFF_DIR) $stem.raw]]
        lassign [rawfile::timing [file join $::env(SIGNOFF_DIR) $stem.times]] start step
        set samples [rawfile::samples $raw v(vout) $start $step $count]
        set sfdr_db [sfdr::sfdr $samples $fundamental]
        set hd2_db [sfdr::harmonic $samples $fundamental 2]
        set hd3_db [sfdr::harmonic $samples $fundamental 3]
    } on error message {
        puts stderr "sfdr.tcl: $message"
        exit 1
    }
    puts [format "sfdr_db = %.3f" $sfdr_db]
    puts [format "hd2_db = %.3f" $hd2_db]
    puts [format "hd3_db = %.3f" $hd3_db]
}
