* ---------------------------------------------------------------------------
* bank_slice.sp    one 30 pF slice of the switched bank
* ---------------------------------------------------------------------------

.subckt bank_slice VDD VSS VDDH GN GP

* bank capacitor, 8 x 3.75 pF
XBANK1     CT     VSS    cap_cmim  w=50u  l=50u
XBANK2     CT     VSS    cap_cmim  w=50u  l=50u
XBANK3     CT     VSS    cap_cmim  w=50u  l=50u
XBANK4     CT     VSS    cap_cmim  w=50u  l=50u
XBANK5     CT     VSS    cap_cmim  w=50u  l=50u
XBANK6     CT     VSS    cap_cmim  w=50u  l=50u
XBANK7     CT     VSS    cap_cmim  w=50u  l=50u
XBANK8     CT     VSS    cap_cmim  w=50u  l=50u

* discharge path

* The resistor sits on the drain side so the switch keeps its full Vgs at the
* weak corners and the resistor limits the current at the strong ones.
XLIMIT     CT     DRAIN  VSS    rppd          w=60u   l=14u                                                           ; 62 ohm, 15 to 25 mA at the four corners
XSWITCH    DRAIN  GN     VDD    VSS  sg13_hv_nmos  w=330u  l=0.6u  ng=30  as=66p    ad=62.7p  ps=364u    pd=341.4u   ; 16 mA at ss_hot, gate 0.5 to 0.6 pF

* recharge path
XRECHARGE  CT     GP     VDDH   VDDH sg13_hv_pmos  w=12u   l=0.5u  ng=2   as=4.08p  ad=2.28p  ps=25.36u  pd=12.76u   ; recharge tau about 40 ns at ss_hot

* wire loads
XWIRE1     CT     VSS    cparasitic  c=5f
XWIRE2     DRAIN  VSS    cparasitic  c=3f

.ends bank_slice
