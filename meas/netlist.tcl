# ======================================================================
# netlist.tcl  SPICE netlist reading for command benches
# ======================================================================

namespace eval netlist {}

# ----------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------

# Joins continuation lines, drops comments and lowers the case
proc netlist::lines {text} {
    set joined {}
    foreach raw [split $text \n] {
        set line [string trim [regsub {\$.*} $raw {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                error "continuation line with nothing before it: $raw"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set lowered {}
    foreach line $joined {
        lappend lowered [string tolower $line]
    }
    return $lowered
}

# ----------------------------------------------------------------------
# Subcircuits
# ----------------------------------------------------------------------

# Returns a dict: subcircuit name -> {ports {...} instances {{name nodes master} ...}}
proc netlist::subckts {text} {
    set result [dict create]
    set current {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "subcircuit $current has no .ends"
                }
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
                set instances {}
            }
            .ends {
                if {$current eq ""} {
                    error ".ends outside a subcircuit"
                }
                dict set result $current [dict create ports $ports instances $instances]
                set current {}
            }
            default {
                if {$current ne "" && [string index $line 0] eq "x"} {
                    set positional {}
                    foreach word [lrange $words 1 end] {
                        if {[string first = $word] >= 0} break
                        lappend positional $word
                    }
                    if {[llength $positional] < 2} {
                        error "instance with no nodes: $line"
                    }
                    lappend instances [list [lindex $words 0] \
                        [lrange $positional 0 end-1] [lindex $positional end]]
                }
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $result
}

# ----------------------------------------------------------------------
# Devices on a port
# ----------------------------------------------------------------------

# Paths below top (for example xota.xm1) of every instance of master whose
# gate, its second node, is on a port or an inner net of top. Parallel fingers all count.
proc netlist::gate_devices {text top port master} {
    set subckts [subckts $text]
    set top    [string tolower $top]
    set port   [string tolower $port]
    set master [string tolower $master]
    if {![dict exists $subckts $top]} {
        error "no subcircuit $top in the netlist"
    }
    if {$port ni [dict get $subckts $top ports]} {
        set inner 0
        foreach instance [dict get $subckts $top instances] {
            if {$port in [lindex $instance 1]} {
                set inner 1
            }
        }
        if {!$inner} {
            error "subcircuit $top has no port or net $port"
        }
    }
    set found {}
    walk $subckts $top {} [dict create $port $port] $master found
    if {![llength $found]} {
        error "no $master in $top has its gate on $port"
    }
    return $found
}

proc netlist::walk {subckts cell prefix netmap master foundVar} {
    upvar 1 $foundVar found
    foreach instance [dict get $subckts $cell instances] {
        lassign $instance name nodes child
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        if {$child eq $master} {
            set gate [lindex $nodes 1]
            if {[dict exists $netmap $gate]} {
                lappend found $path
            }
        } elseif {[dict exists $subckts $child]} {
            set ports [dict get $subckts $child ports]
            if {[llength $ports] != [llength $nodes]} {
                error "$path has [llength $nodes] nodes, $child has [llength $ports] ports"
            }
            set childmap [dict create]
            foreach childport $ports node $nodes {
                if {[dict exists $netmap $node]} {
                    dict set childmap $childport [dict get $netmap $node]
                }
            }
            walk $subckts $child $path $childmap $master found
        }
    }
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# Text of a deck file with the project's .include files expanded in place,
# less the title line and every subcircuit named in drop (the cells that
# the sign-off netlist supplies).
proc netlist::expand {path drop {title 1}} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set drop [string tolower $drop]
    set out {}
    set skipping 0
    set first $title
    foreach line [split $text \n] {
        if {$first} {
            set first 0
            continue
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set keyword [lindex $words 0]
        if {$skipping} {
            if {$keyword eq ".ends"} {
                set skipping 0
            }
            continue
        }
        if {$keyword eq ".subckt" && [lindex $words 1] in $drop} {
            set skipping 1
            continue
        }
        if {$keyword eq ".include"} {
            set file [string trim [lindex [regexp -all -inline {\S+} $line] 1] {"'}]
            if {[file pathtype $file] eq "relative"} {
                lappend out [expand $file $drop 0]
                continue
            }
        }
        lappend out $line
    }
    if {$skipping} {
        error "$path: a dropped subcircuit has no .ends"
    }
    return [join $out \n]
}

# Names of the subcircuits that a netlist file defines
proc netlist::defined {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [dict keys [subckts $text]]
}
