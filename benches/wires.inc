* ======================================================================
* wires.inc  Estimated routing loads between the drawn blocks
* ======================================================================

* The same loads as at the top level, for benches that instance the
* blocks of the hold path directly
CWA    a      0      8f
CWX    x      0      8f
CWOUT  vout   0      32f
CWVBP  vbp    0      20f
CWVBPD vbpd   0      20f
CWVCM  vcm    0      30f
