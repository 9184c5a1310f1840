* ---------------------------------------------------------------------------
* area_devices.sp    devices of known area for the area script
* ---------------------------------------------------------------------------

* other 4 + 2 + 60 = 66 um2, MIM 200 um2, one inverter of 2 x 4 um
.subckt area_leaf A B VDD VSS
Xmos     A  B  VSS  VSS  sg13_lv_nmos  w=2u  l=0.5u  ng=1  as=1p  ad=2p  ps=6u  pd=6u   $ 1 + 1 + 2 um2
Xfingers A  B  VDD  VDD  sg13_hv_pmos  w=4u  l=0.5u  ng=4                              $ w is the total width
Xcap     A  VSS  cap_cmim  w=10u  l=20u
Xres     A  B  VSS  rppd  w=2u  l=10u  m=3
Xwire    A  VSS  cparasitic  c=5f
Xinv     B  A  VDD  VSS  sg13g2_inv_1
.ends area_leaf

* three leaves: other 198 um2, MIM 600 um2, cells 24 um2
.subckt area_top A B VDD VSS
X1  A  B  VDD  VSS  area_leaf
X2  A  B  VDD  VSS  area_leaf  m=2
.ends area_top

* eight squares of 30 um and one resistor
.subckt area_bank A VSS
XC1  A  VSS  cap_cmim  w=30u  l=30u
XC2  A  VSS  cap_cmim  w=30u  l=30u  m=7
XR   A  VSS  VSS  rppd  w=1u  l=5u
.ends area_bank
