* thick-oxide devices shorter than their rating
.subckt hv_short A B VDDH VSS
Xgood  A B VSS  VSS  sg13_hv_nmos w=2u l=0.6u
Xshort A B VSS  VSS  sg13_hv_nmos w=2u
+ l=0.45u
Xpmos  A B VDDH VDDH sg13_hv_pmos w=2u l=400n
Xdflt  A B VSS  VSS  sg13_hv_nmos w=2u
Xlv    A B VSS  VSS  sg13_lv_nmos w=2u l=0.13u
.ends hv_short
