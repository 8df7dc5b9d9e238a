* ======================================================================
* wires.inc  Routing loads between the drawn blocks
* ======================================================================

* Written by layout/couplings.tcl (make wires) from the extraction of commit 163dd62.
* Each net's capacitance in the macro's flat extraction less the blocks'
* own, for benches that instance the blocks of the hold path directly.
CWA     a       0      16.08f
CWX     x       0      84.03f
CWVOUT  vout    0      23.07f
CWVBP   vbp     0      27.07f
CWVBPD  vbpd    0      4.02f
CWVCM   vcm     0      63.57f
CWAX    a       x      0.045f
CWAVOUT a       vout   0.357f
CWXVOUT x       vout   0.119f
