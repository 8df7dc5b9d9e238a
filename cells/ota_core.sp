* ======================================================================
* ota_core.sp  OTA with its trim array, the drawn core
* ======================================================================

.include cells/ota.sp
.include cells/trim_dac.sp

.subckt ota_core vdd vss inp inn out vbp vbpd code5 code4 code3 code2 code1 code0 half pd
Xota  vdd vss inp inn out vbp inj_a inj_b tail pd ota
Xtrim vdd vss code5 code4 code3 code2 code1 code0 half vbpd inj_a inj_b pd trim_dac
.ends ota_core
