# ======================================================================
# command.test  Net paths of drawn blocks in command decks
# ======================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::tests_dir .. benches command.tcl]

set schematic {
.subckt boot_switch vdd vss vin a p1
XMs vin gate a vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
.ends boot_switch
.subckt flip_hold vdd vss a x vout vcm p1r p1e p2
XMx x p1e vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xflip vdd vss vout a p2 boot_switch
.ends flip_hold
}

set extracted {
.subckt flip_hold vdd vss a x vout vcm p1r p1e p2
X0 x p1e vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 vout xflip_gate a vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
.ends flip_hold
}

set bench {XHOLD  vdd 0 a x vout vcm off off on flip_hold
VBOOT  xhold.xflip.top xhold.xflip.bottom 1.6
}

# ----------------------------------------------------------------------
# Flat paths
# ----------------------------------------------------------------------

test command-1.1 {a child's nets in a flat cell take the flat names} -body {
    command::flat_paths $bench $extracted
} -result {XHOLD  vdd 0 a x vout vcm off off on flip_hold
VBOOT  xhold.xflip_top xhold.xflip_bottom 1.6
}

test command-1.2 {a child that the cell still holds keeps its path} -body {
    command::flat_paths $bench $schematic
} -result $bench

test command-1.3 {an instance that the bench does not hold is left alone} -body {
    command::flat_paths "VP xcore.xota.tail 0 1\n" $extracted
} -result "VP xcore.xota.tail 0 1\n"

test command-1.4 {a garbled netlist fails} -body {
    command::flat_paths $bench ".subckt flip_hold a b\nX0 a b c\n"
} -returnCodes error -match glob -result {*no .ends*}

cleanupTests
