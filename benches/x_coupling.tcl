# ======================================================================
# x_coupling.tcl  Switched nets' coupling onto x in the macro
# ======================================================================

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] .. meas capacitance.tcl]

# Every net that switches after S_x opens or during the hold: the phases,
# strobe, code and logic lines, and the inner nodes of both boot switches.
# S_x's own gate and its dummy's are left out, since their charge is the
# pedestal that the pedestal row holds.
set switched {g1 g1e g1r g2 strobe c? hf cmp done l* xin_* xhold_xflip_* xhold_p1eb}
set exempt   {g1e xhold_p1eb}

set caps [capacitance::file [command::env SIGNOFF_NETLIST] decant_hold_analog]
lassign [capacitance::largest $caps x $switched $exempt] net value
puts "largest coupling onto x from $net"
puts [format "x_switched_ff = %.4f" [expr {$value * 1e15}]]
