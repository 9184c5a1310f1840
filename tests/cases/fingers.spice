* four fingers of one pair device, one turned, a device of its own and wiring
.subckt pair VDD VSS INP INM OUTP OUTM TAIL
X0 OUTP INP TAIL VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=1u l=0.5u pre_layout=0
X1 TAIL INP OUTP VSS sg13_lv_nmos ad=0.6p pd=3.2u as=0.4p ps=2.8u w=1u l=0.5u pre_layout=0
X2 OUTP INP TAIL VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=1u
+ l=0.5u pre_layout=0
X3 OUTM INM TAIL VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=1u l=0.5u pre_layout=0
X4 OUTP INP TAIL VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.6p ps=3.2u w=1u l=0.6u pre_layout=0
X5 OUTP VSS VDD VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=0.5u ng=2 pre_layout=0
X6 OUTP VSS VDD VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=0.5u ng=2 pre_layout=0
X7 net1 net2 VSS rhigh l=10u w=0.5u b=0
Cw0 OUTP OUTM 1.5e-16
.ends pair
