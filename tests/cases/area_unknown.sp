* ---------------------------------------------------------------------------
* area_unknown.sp    a device with no area rule
* ---------------------------------------------------------------------------
.subckt area_unknown A B VSS
Xdiode  A  B  dantenna  w=1u  l=1u
.ends area_unknown
