# ======================================================================
# command.tcl  Deck assembly and ngspice runs for command benches
# ======================================================================

source [file join [file dirname [info script]] .. meas netlist.tcl]

namespace eval command {
    variable root [pwd]
    variable pair_master sky130_fd_pr__pfet_01v8_lvt
}

proc command::env {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc command::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# The corner's header, with its temperature replaced where one is given
proc command::header {{temp {}}} {
    set text [slurp [env SIGNOFF_HEADER]]
    if {$temp ne ""} {
        if {![regsub -line {^\.temp\s+\S+$} $text ".temp $temp" text]} {
            error "the header has no .temp line"
        }
    }
    return $text
}

# Paths of the input-pair devices on the OTA's inverting input (x in the
# analog macro) below a cell, in the sign-off netlist (schematic or
# extracted, whose devices are renumbered, flattened and may be split in
# fingers)
proc command::pair_devices {{top decant_hold_analog} {port x}} {
    variable pair_master
    set text [slurp [env SIGNOFF_NETLIST]]
    if {$top eq "ota_core" && "ota_core" ni [dict keys [netlist::subckts $text]]} {
        append text \n [slurp cells/ota_core.sp]
    }
    return [netlist::gate_devices $text $top $port $pair_master]
}

# ngspice lines that shift the threshold of every pair device below the
# macro instance prefix by offset_mv
proc command::plant {prefix offset_mv} {
    variable pair_master
    set lines {}
    foreach device [pair_devices] {
        set handle "@m.$prefix.$device.m$pair_master\[delvto\]"
        lappend lines "let shift = $handle + [expr {$offset_mv / 1000.0}]"
        lappend lines "alter $handle = \$&shift"
    }
    return $lines
}

# A deck from a bench file: header, netlist, the bench with the project's
# includes expanded and the netlist's cells dropped, the model lines given,
# and the lines given placed ahead of the bench's first analysis line
# (tran unless another is named)
proc command::deck {bench header {models {}} {before_tran {}} {analysis tran}} {
    variable root
    set netlist [file normalize [env SIGNOFF_NETLIST]]
    set body [netlist::expand $bench [netlist::defined $netlist]]
    set body [string map [list {$ROOT} $root] $body]
    set body [flat_paths $body [slurp $netlist]]
    if {[llength $before_tran]} {
        set at [regexp -line -indices -inline "^$analysis\\s" $body]
        if {![llength $at]} {
            error "$bench has no $analysis line"
        }
        set start [lindex $at 0 0]
        set body "[string range $body 0 [expr {$start - 1}]][join $before_tran \n]\n[string range $body $start end]"
    }
    return "* [file tail $bench] run by a command bench\n$header\n.include $netlist\n[join $models \n]\n$body\n"
}

# A drawn block is one flat cell in the sign-off netlist, where the net
# xflip.top of the schematic's child is named xflip_top. Paths of the form
# instance.child.net in the bench are renamed where the instance's cell
# holds no such child.
proc command::flat_paths {body netlist} {
    set cells [netlist::subckts $netlist]
    set renames {}
    foreach path [lsort -unique [regexp -all -inline -nocase {\mx\w+\.x\w+\.\w+\M} $body]] {
        lassign [split [string tolower $path] .] instance child net
        if {![regexp -nocase -line "^$instance\\s.*\\s(\\w+)\\s*\$" $body -> master]} {
            continue
        }
        set master [string tolower $master]
        if {![dict exists $cells $master]} {
            continue
        }
        set children {}
        foreach entry [dict get $cells $master instances] {
            lappend children [lindex $entry 0]
        }
        if {$child ni $children} {
            lappend renames $path "$instance.${child}_$net"
        }
    }
    return [string map $renames $body]
}

# The model line that makes the top level's search hold a fixed code
proc command::code_model {dir code} {
    variable root
    set image [file join $dir code_$code.vvp]
    exec iverilog -g2012 -s code_hold -P code_hold.CODE=$code -o $image \
        [file join $root benches code_hold.sv] [file join $root rtl trim_sar.sv]
    return ".model trim_sar_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\] delay=0.2n"
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# Writes the decks as NAME.sp in dir and runs them together, one ngspice
# thread each; returns a dict of name -> log text. Any error voids the run.
proc command::run {dir decks} {
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle
    set script {}
    dict for {name text} $decks {
        set handle [open [file join $dir $name.sp] w]
        puts -nonewline $handle $text
        close $handle
        append script "ngspice -b $name.sp > $name.log 2>&1 &\n"
    }
    append script "wait\n"
    exec sh -c "cd [list $dir] || exit 1\n$script"
    set logs [dict create]
    dict for {name text} $decks {
        set log [slurp [file join $dir $name.log]]
        foreach pattern {{(?i)^error} {(?i)fatal} {(?i)simulation interrupted} {(?i)time reversal}} {
            if {[regexp -line $pattern $log line]} {
                error "$name: ngspice failed: $line"
            }
        }
        dict set logs $name $log
    }
    return $logs
}

# The value printed as "name = number" in a log
proc command::figure {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]} {
        error "the log has no number for $name"
    }
    return $value
}
