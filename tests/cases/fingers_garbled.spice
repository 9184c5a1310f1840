* a width that is no number
.subckt pair VDD VSS INP OUTP TAIL
X0 OUTP INP TAIL VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=1x l=0.5u pre_layout=0
.ends pair
