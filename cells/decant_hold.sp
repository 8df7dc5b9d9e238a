* ======================================================================
* decant_hold.sp  Sample-and-hold top level with power-up trim
* ======================================================================

.include cells/decant_hold_analog.sp
.include cells/trim_logic.sp

.subckt decant_hold vdd vss vin vcm ibias vout clk rst_n p1 p1e p1r p2 pd done

* ----------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------

Xlogic vdd vss clk rst_n cmp p1 p1e p1r p2 pd
+      l5 l4 l3 l2 l1 l0 lhalf lp1 lp1e lp1r lp2 lstrobe ldone lpd lretain trim_logic

* ----------------------------------------------------------------------
* Analog macro
* ----------------------------------------------------------------------

Xanalog vdd vss vin vcm ibias vout
+       l5 l4 l3 l2 l1 l0 lhalf lp1 lp1e lp1r lp2 lstrobe ldone lpd lretain cmp done
+       decant_hold_analog

.ends decant_hold
