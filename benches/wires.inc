* ======================================================================
* wires.inc  Routing loads between the drawn blocks
* ======================================================================

* Written by layout/couplings.tcl (make wires) from the extraction of commit 142ecc2.
* Each net's capacitance in the macro's flat extraction less the blocks'
* own, for benches that instance the blocks of the hold path directly.
CWA     a       0      16.49f
CWX     x       0      84.19f
CWVOUT  vout    0      23.52f
CWVBP   vbp     0      27.07f
CWVBPD  vbpd    0      3.48f
CWVCM   vcm     0      63.49f
