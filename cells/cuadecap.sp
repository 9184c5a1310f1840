* ---------------------------------------------------------------------------
* cuadecap.sp    active decoupling macro, top level
* ---------------------------------------------------------------------------
.subckt cuadecap VDD VSS VDDH CLK EN TRIM_MODE VREF_TRIM
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
+ UV0 UV1 UV2 UV3 OV

* clocks and arming
Xphase VDD VSS CLK EN TRIM_MODE ph0 ph1 ph2 ph3 arm clr phase_gen

* divider
Xdivider VDD VSS clr EN TRIM_MODE VREF_TRIM fast_uv fast_ov ref sense_divider

* undershoot detectors
Xdetector VDD VSS VDDH ph0 ph1 ph2 ph3 fast_uv ref clr arm
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
+ UV0 UV1 UV2 UV3 fireb0 fireb1 fireb2 fireb3 detector_core

* gate drivers
Xdriver0 VDDH VSS fireb0 gn0 gp0 gate_driver
Xdriver1 VDDH VSS fireb1 gn1 gp1 gate_driver
Xdriver2 VDDH VSS fireb2 gn2 gp2 gate_driver
Xdriver3 VDDH VSS fireb3 gn3 gp3 gate_driver

* bank
Xslice0 VDD VSS VDDH gn0 gp0 bank_slice
Xslice1 VDD VSS VDDH gn1 gp1 bank_slice
Xslice2 VDD VSS VDDH gn2 gp2 bank_slice
Xslice3 VDD VSS VDDH gn3 gp3 bank_slice

* overshoot clamp
Xclamp VDD VSS ph0 ph1 ph2 ph3 fast_ov ref clr arm OV overshoot_clamp
.ends cuadecap
