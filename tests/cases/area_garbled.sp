* ---------------------------------------------------------------------------
* area_garbled.sp    a width that is no number
* ---------------------------------------------------------------------------
.subckt area_garbled A B VSS
Xmos  A  B  VSS  VSS  sg13_lv_nmos  w=2uu  l=0.5u  ng=1
.ends area_garbled
