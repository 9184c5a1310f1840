* ---------------------------------------------------------------------------
* overshoot_clamp.sp    overshoot detectors and shunt clamp
* ---------------------------------------------------------------------------

.subckt overshoot_clamp VDD VSS PH0 PH1 PH2 PH3 FAST_OV REF CLR ARM OV

* ---------------------------------------------------------------------------
* Detectors, code 8
* ---------------------------------------------------------------------------
* Untrimmed: the 30 mV threshold stands more than ten offset sigmas from
* the settled rail, so no sample can hold the clamp on at idle.
XCOMP0 VDD VSS PH0 FAST_OV REF CLR VSS VSS VSS VDD over0 overb0 comparator
XCOMP1 VDD VSS PH1 FAST_OV REF CLR VSS VSS VSS VDD over1 overb1 comparator
XCOMP2 VDD VSS PH2 FAST_OV REF CLR VSS VSS VSS VDD over2 overb2 comparator
XCOMP3 VDD VSS PH3 FAST_OV REF CLR VSS VSS VSS VDD over3 overb3 comparator

* ---------------------------------------------------------------------------
* Any detector, while armed
* ---------------------------------------------------------------------------
XANY    any    over0 over1 over2 over3 VDD VSS sg13g2_or4_1
XGATE   gate_b any   ARM   VDD   VSS   sg13g2_nand2_2
XDRIVE  gate   gate_b VDD  VSS         sg13g2_inv_8
XPIN    OV     gate   VDD  VSS         sg13g2_buf_2

* ---------------------------------------------------------------------------
* Shunt clamp
* ---------------------------------------------------------------------------
* 160 um of thin-oxide NMOS sinks about 60 mA at 1.2 V at the slow corner.
XCLAMP  VDD gate VSS VSS sg13_lv_nmos w=160u l=0.13u ng=32 as=27.2p ad=27.2p ps=339.2u pd=339.2u

* wire loads
XWANY   any    VSS cparasitic c=3f
XWGATE  gate   VSS cparasitic c=20f
XWGATEB gate_b VSS cparasitic c=3f
.ends overshoot_clamp
