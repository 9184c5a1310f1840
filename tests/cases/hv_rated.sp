* thick-oxide devices at their rated lengths
.subckt hv_rated A B VDDH VSS
Xn A B VSS  VSS  sg13_hv_nmos w=2u l=0.6u
Xp A B VDDH VDDH sg13_hv_pmos w=2u l=0.5e-6
Xl A B VSS  VSS  sg13_lv_nmos w=2u l=0.13u
.ends hv_rated
