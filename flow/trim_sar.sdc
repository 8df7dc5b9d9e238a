# ======================================================================
# trim_sar.sdc  Timing constraints of the trim search logic
# ======================================================================

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------

create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

# The inputs come from the analog top level and the chip's power control,
# not from registers on this clock tree, so their delays count from the
# ideal clk edge.
set inputs [get_ports {rst_n cmp p1_in p1e_in p1r_in p2_in pd}]

set_input_delay  -clock clk -max 100 $inputs
set_input_delay  -clock clk -min 0   $inputs
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0   [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.005 [all_outputs]
