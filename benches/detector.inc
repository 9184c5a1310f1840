* ---------------------------------------------------------------------------
* detector.inc    divider, detectors and clamp on the package network
* ---------------------------------------------------------------------------
* The deck supplies the parameters vdd, vddh, rail, trim_mode, enable and
* code0 to code3, the node vref and the load Iload.

* supplies
Vboard_a  board_a 0      {rail}
Vboard_h  board_h 0      {vddh}
Xrail_a   board_a vdd_a  package_rail
Xreturn_a 0       vss_a  package_rail
Xrail_h   board_h vddh_a package_rail
Xother_a  vdd_a   vss_a  die_decap units=3600
Xhigh     vddh_a  vss_a  die_decap units=1000

* phases, 500 MHz, 0.5 ns apart
Bphase0 phase_in0 vss_a V = {vdd} * trapezoid(time, 0.5n, 2n, 30p, 0.97n)
Bphase1 phase_in1 vss_a V = {vdd} * trapezoid(time, 1.0n, 2n, 30p, 0.97n)
Bphase2 phase_in2 vss_a V = {vdd} * trapezoid(time, 1.5n, 2n, 30p, 0.97n)
Bphase3 phase_in3 vss_a V = {vdd} * trapezoid(time, 2.0n, 2n, 30p, 0.97n)
Xphase0 phase_in0 ph0 vdd_a vss_a pin_driver
Xphase1 phase_in1 ph1 vdd_a vss_a pin_driver
Xphase2 phase_in2 ph2 vdd_a vss_a pin_driver
Xphase3 phase_in3 ph3 vdd_a vss_a pin_driver

* control: disarmed with the decision latches running
Vtrim_mode tm_in vss_a {trim_mode*vdd}
Venable    en_in vss_a {enable*vdd}
Xtrim_mode tm_in tm vdd_a vss_a pin_driver
Xenable    en_in en vdd_a vss_a pin_driver
Rarm       arm   vss_a 1k
Rclear     clr   vss_a 1k
Xcode0 t00 t01 t02 t03 vdd_a vss_a code_pins code={code0}
Xcode1 t10 t11 t12 t13 vdd_a vss_a code_pins code={code1}
Xcode2 t20 t21 t22 t23 vdd_a vss_a code_pins code={code2}
Xcode3 t30 t31 t32 t33 vdd_a vss_a code_pins code={code3}

* blocks
Xdivider vdd_a vss_a clr en tm vref fast_uv fast_ov ref sense_divider
Xdetector vdd_a vss_a vddh_a ph0 ph1 ph2 ph3 fast_uv ref clr arm
+ t00 t01 t02 t03 t10 t11 t12 t13 t20 t21 t22 t23 t30 t31 t32 t33
+ uv0 uv1 uv2 uv3 fireb0 fireb1 fireb2 fireb3 detector_core

* The overshoot comparators are stood in for by their preamplifier inputs,
* 32 um2 of gate on REF and on FAST_OV each, which halves the cost of a run.
Cov_ref  ref     vss_a 240f
Cov_fast fast_ov vss_a 240f

* next stages
* A gate driver with its slice takes about 200 fF of charge over a full
* swing of FIREB.
Cfireb0 fireb0 vss_a 200f
Cfireb1 fireb1 vss_a 200f
Cfireb2 fireb2 vss_a 200f
Cfireb3 fireb3 vss_a 200f
Cuv0   uv0   vss_a 50f
Cuv1   uv1   vss_a 50f
Cuv2   uv2   vss_a 50f
Cuv3   uv3   vss_a 50f
