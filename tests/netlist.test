# ======================================================================
# netlist.test  Input-pair lookup and deck expansion
# ======================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case_text {name} {
    set channel [open [file join $::tests_dir cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set hierarchy {
.subckt pair vdd a b tail
XM1 a b tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1
.ends pair
.subckt ota_core vdd vss inp inn out
Xleft  vdd d1 inn t pair
Xright vdd d2 inp t pair
.ends ota_core
}

# ----------------------------------------------------------------------
# Pair devices
# ----------------------------------------------------------------------

test netlist-1.1 {every finger on inn is found, and none on inp} -body {
    netlist::gate_devices [case_text pair_fingers.sp] ota_core inn sky130_fd_pr__pfet_01v8_lvt
} -result {x0 x3}

test netlist-1.2 {the other input gives the other fingers} -body {
    netlist::gate_devices [case_text pair_fingers.sp] ota_core inp sky130_fd_pr__pfet_01v8_lvt
} -result {x1 x2}

test netlist-1.3 {a device of another model on inn is not counted} -body {
    netlist::gate_devices [case_text pair_fingers.sp] ota_core inn sky130_fd_pr__pfet_01v8
} -result {x4}

test netlist-1.4 {ports are followed through the hierarchy} -body {
    netlist::gate_devices $hierarchy ota_core inn sky130_fd_pr__pfet_01v8_lvt
} -result {xleft.xm1}

test netlist-1.9 {an inner net of the top is followed down, as x of the macro} -body {
    netlist::gate_devices "$hierarchy\n.subckt macro vdd vss vcm vout\nXcore vdd vss vcm x vout ota_core\n.ends macro" \
        macro x sky130_fd_pr__pfet_01v8_lvt
} -result {xcore.xleft.xm1}

test netlist-1.10 {a net that is neither port nor inner net fails} -body {
    netlist::gate_devices $hierarchy ota_core nowhere sky130_fd_pr__pfet_01v8_lvt
} -returnCodes error -result {subcircuit ota_core has no port or net nowhere}

test netlist-1.5 {a subcircuit with no .ends fails} -body {
    netlist::gate_devices [regsub {\.ends ota_core} [case_text pair_fingers.sp] {}] \
        ota_core inn sky130_fd_pr__pfet_01v8_lvt
} -returnCodes error -result {subcircuit ota_core has no .ends}

test netlist-1.6 {a missing top cell fails} -body {
    netlist::gate_devices [case_text pair_fingers.sp] ota inn sky130_fd_pr__pfet_01v8_lvt
} -returnCodes error -result {no subcircuit ota in the netlist}

test netlist-1.7 {no device on the port fails} -body {
    netlist::gate_devices [case_text pair_fingers.sp] ota_core out sky130_fd_pr__pfet_01v8_lvt
} -returnCodes error -result {no sky130_fd_pr__pfet_01v8_lvt in ota_core has its gate on out}

test netlist-1.8 {an instance with the wrong node count fails} -body {
    netlist::gate_devices [string map {{Xright vdd d2 inp t pair} {Xright vdd d2 inp pair}} $hierarchy] \
        ota_core inn sky130_fd_pr__pfet_01v8_lvt
} -returnCodes error -result {xright has 3 nodes, pair has 4 ports}

# ----------------------------------------------------------------------
# Deck expansion
# ----------------------------------------------------------------------

test netlist-2.1 {includes expand and supplied cells drop out} -setup {
    set dir [scratch]
    set channel [open [file join $dir cell.sp] w]
    puts $channel ".subckt keep a b\nR1 a b 1k\n.ends keep\n.subckt drop a b\nR1 a b 2k\n.ends drop"
    close $channel
    set here [pwd]
    cd $dir
} -body {
    set channel [open deck.sp w]
    puts $channel "title line\n.include cell.sp\nV1 a 0 1\n.end"
    close $channel
    netlist::expand deck.sp {drop}
} -cleanup {
    cd $here
} -result ".subckt keep a b\nR1 a b 1k\n.ends keep\n\nV1 a 0 1\n.end\n"

cleanupTests
