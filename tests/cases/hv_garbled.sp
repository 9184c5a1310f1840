* a thick-oxide length that is no number
.subckt hv_garbled A B VSS
Xn A B VSS VSS sg13_hv_nmos w=2u l=0.6uu
.ends hv_garbled
