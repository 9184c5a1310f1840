* ---------------------------------------------------------------------------
* area_open.sp    a subcircuit that is never closed
* ---------------------------------------------------------------------------
.subckt area_open A B VSS
Xmos  A  B  VSS  VSS  sg13_lv_nmos  w=2u  l=0.5u
