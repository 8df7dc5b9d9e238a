# ======================================================================
# wake.tcl  Held values after a wake from power-down
# ======================================================================

namespace eval wake {}

# Held values printed as "read TIME error_mv ERROR" in a log, as a flat
# list of time and error; count is how many the bench prints
proc wake::reads {log count} {
    set reads {}
    foreach line [split $log \n] {
        if {![string match "read *" $line]} {
            continue
        }
        set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
        if {![regexp "^read ($number) error_mv ($number)\\s*\$" $line -> time error]} {
            error "unreadable held value: $line"
        }
        lappend reads $time $error
    }
    if {[llength $reads] != 2 * $count} {
        error "[expr {[llength $reads] / 2}] held values, not $count"
    }
    return $reads
}

# Time of the first read after start from which every later read lies
# within limit of reference, or "" if the last one does not
proc wake::settled {reads start limit {reference 0.0}} {
    set settled ""
    foreach {time error} $reads {
        if {$time <= $start} {
            continue
        }
        if {abs($error - $reference) > $limit} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $time
        }
    }
    return $settled
}

# The error of largest magnitude among the reads at or after from, with
# its sign
proc wake::worst {reads from} {
    set worst ""
    foreach {time error} $reads {
        if {$time >= $from && ($worst eq "" || abs($error) > abs($worst))} {
            set worst $error
        }
    }
    if {$worst eq ""} {
        error "no held value at or after $from"
    }
    return $worst
}
