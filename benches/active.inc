* ---------------------------------------------------------------------------
* active.inc    active network and macro of the whole-macro benches
* ---------------------------------------------------------------------------
* The deck supplies board_a, board_h, clock_in, en_in, tm_in, the VREF_TRIM
* node vref and the parameters code0 to code3.

* package and on-die decap
Xrail_a   board_a vdd_a  package_rail
Xreturn_a 0       vss_a  package_rail
Xrail_h   board_h vddh_a package_rail
Xother_a  vdd_a   vss_a  die_decap units=3600
Xactive   vdd_a   vss_a  die_decap units=280
Xhigh     vddh_a  vss_a  die_decap units=1000

* input pins
Xclock     clock_in clk vdd_a vss_a pin_driver
Xenable    en_in    en  vdd_a vss_a pin_driver
Xtrim_mode tm_in    tm  vdd_a vss_a pin_driver
Xcode0 t00 t01 t02 t03 vdd_a vss_a code_pins code={code0}
Xcode1 t10 t11 t12 t13 vdd_a vss_a code_pins code={code1}
Xcode2 t20 t21 t22 t23 vdd_a vss_a code_pins code={code2}
Xcode3 t30 t31 t32 t33 vdd_a vss_a code_pins code={code3}

* macro, with its supply currents sensed at the pins
Vpin_vdd  vdd_a  vdd_m  0
Vpin_vddh vddh_a vddh_m 0
Xmacro vdd_m vss_a vddh_m clk en tm vref
+ t00 t01 t02 t03 t10 t11 t12 t13 t20 t21 t22 t23 t30 t31 t32 t33
+ uv0 uv1 uv2 uv3 ov cuadecap

* output pins
Cuv0 uv0 vss_a 50f
Cuv1 uv1 vss_a 50f
Cuv2 uv2 vss_a 50f
Cuv3 uv3 vss_a 50f
Cov  ov  vss_a 50f
