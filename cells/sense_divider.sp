* ---------------------------------------------------------------------------
* sense_divider.sp    rail divider, reference filter and trim switch
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Unit resistor
* ---------------------------------------------------------------------------
* Every ratio of the string is made of this one rppd unit (about 295 ohm),
* so the contact resistance and the temperature drift cancel in the ratios.
.subckt divider_unit A B VSS
Xbody A B VSS rppd w=2u l=2u
.ends divider_unit

* ---------------------------------------------------------------------------
* Transmission gate
* ---------------------------------------------------------------------------
.subckt divider_switch A B ON ONB VDD VSS
Xn A ON  B VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp A ONB B VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends divider_switch

* ---------------------------------------------------------------------------
* Wide transmission gate
* ---------------------------------------------------------------------------
.subckt bypass_switch A B ON ONB VDD VSS
Xn A ON  B VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.25p ad=3.4p ps=24.3u pd=16.4u
Xp A ONB B VDD sg13_lv_pmos w=40u l=0.13u ng=4 as=8.5p  ad=6.8p ps=44.3u pd=36.4u
.ends bypass_switch

* ---------------------------------------------------------------------------
* sense_divider
* ---------------------------------------------------------------------------
.subckt sense_divider VDD VSS CLR EN TRIM_MODE VREF_TRIM FAST_UV FAST_OV REF

* upper leg, 27 units
Xa1  VDD a1  VSS divider_unit
Xa2  a1  a2  VSS divider_unit
Xa3  a2  a3  VSS divider_unit
Xa4  a3  a4  VSS divider_unit
Xa5  a4  a5  VSS divider_unit
Xa6  a5  a6  VSS divider_unit
Xa7  a6  a7  VSS divider_unit
Xa8  a7  a8  VSS divider_unit
Xa9  a8  a9  VSS divider_unit
Xa10 a9  a10 VSS divider_unit
Xa11 a10 a11 VSS divider_unit
Xa12 a11 a12 VSS divider_unit
Xa13 a12 a13 VSS divider_unit
Xa14 a13 a14 VSS divider_unit
Xa15 a14 a15 VSS divider_unit
Xa16 a15 a16 VSS divider_unit
Xa17 a16 a17 VSS divider_unit
Xa18 a17 a18 VSS divider_unit
Xa19 a18 a19 VSS divider_unit
Xa20 a19 a20 VSS divider_unit
Xa21 a20 a21 VSS divider_unit
Xa22 a21 a22 VSS divider_unit
Xa23 a22 a23 VSS divider_unit
Xa24 a23 a24 VSS divider_unit
Xa25 a24 a25 VSS divider_unit
Xa26 a25 a26 VSS divider_unit
Xa27 a26 FAST_UV VSS divider_unit

* undershoot step, 0.7 unit
* Two units in parallel plus five in parallel give 0.7 of a unit, so FAST_UV
* stands 0.7/41 above the reference tap and trips 20.1 mV below 1.2 V.
Xb1  FAST_UV b1      VSS divider_unit
Xb2  FAST_UV b1      VSS divider_unit
Xb3  b1      REF_TAP VSS divider_unit
Xb4  b1      REF_TAP VSS divider_unit
Xb5  b1      REF_TAP VSS divider_unit
Xb6  b1      REF_TAP VSS divider_unit
Xb7  b1      REF_TAP VSS divider_unit

* overshoot step, 1 unit over 40 below
Xc1  REF_TAP FAST_OV VSS divider_unit

* lower leg, 40 units
Xd1  FAST_OV d1  VSS divider_unit
Xd2  d1  d2  VSS divider_unit
Xd3  d2  d3  VSS divider_unit
Xd4  d3  d4  VSS divider_unit
Xd5  d4  d5  VSS divider_unit
Xd6  d5  d6  VSS divider_unit
Xd7  d6  d7  VSS divider_unit
Xd8  d7  d8  VSS divider_unit
Xd9  d8  d9  VSS divider_unit
Xd10 d9  d10 VSS divider_unit
Xd11 d10 d11 VSS divider_unit
Xd12 d11 d12 VSS divider_unit
Xd13 d12 d13 VSS divider_unit
Xd14 d13 d14 VSS divider_unit
Xd15 d14 d15 VSS divider_unit
Xd16 d15 d16 VSS divider_unit
Xd17 d16 d17 VSS divider_unit
Xd18 d17 d18 VSS divider_unit
Xd19 d18 d19 VSS divider_unit
Xd20 d19 d20 VSS divider_unit
Xd21 d20 d21 VSS divider_unit
Xd22 d21 d22 VSS divider_unit
Xd23 d22 d23 VSS divider_unit
Xd24 d23 d24 VSS divider_unit
Xd25 d24 d25 VSS divider_unit
Xd26 d25 d26 VSS divider_unit
Xd27 d26 d27 VSS divider_unit
Xd28 d27 d28 VSS divider_unit
Xd29 d28 d29 VSS divider_unit
Xd30 d29 d30 VSS divider_unit
Xd31 d30 d31 VSS divider_unit
Xd32 d31 d32 VSS divider_unit
Xd33 d32 d33 VSS divider_unit
Xd34 d33 d34 VSS divider_unit
Xd35 d34 d35 VSS divider_unit
Xd36 d35 d36 VSS divider_unit
Xd37 d36 d37 VSS divider_unit
Xd38 d37 d38 VSS divider_unit
Xd39 d38 d39 VSS divider_unit
Xd40 d39 VSS VSS divider_unit

* compensation
* Both capacitors sit on the reference tap, so their current never flows
* through the short steps. Over tens of nanoseconds the lead capacitor below
* acts as part of the top capacitor, so the bottom one is sized for 2.4 pF
* plus 14 pF on top, with about 0.8 pF of comparator inputs.
Xcomp_top REF_TAP VDD cap_cmim w=40u   l=40u
Xcomp_bot REF_TAP VSS cap_cmim w=82.9u l=82.9u

* lead on FAST_UV
* 14 pF from VDD across the 206 ohm step makes FAST_UV lead the rail by
* about 1 ns during a 20 mV/ns droop, which makes up for the comparator
* preamplifier's lag. It decays in 3 ns and has no effect on the settled
* trip point.
Xlead      FAST_UV VDD cap_cmim w=96.6u l=96.6u

* reference filter, about 80 ns
* 13 kohm of rppd and 4 pF. rhigh would be smaller, but its temperature
* coefficient spread the time constant from 53 to 143 ns over the corners.
Xfilter    REF_TAP filter_mid VSS rppd w=0.5u l=25u
Xfilter_on filter_mid REF filter_on filter_onb VDD VSS divider_switch
Xfilter_c  REF VSS cap_cmim w=51.6u l=51.6u

* bypass while disarmed
* At ss_cold, Vtn + |Vtp| is close to VDD, so a transmission gate at
* mid-rail barely conducts. Ten times the width lets REF follow the tap after
* trim mode has left it at 0 V, within 4 mV at the re-arm instead of 40 mV.
Xbypass REF_TAP REF CLR clr_b VDD VSS bypass_switch

* trim switch
* EN low in trim mode opens the filter path, so VREF_TRIM drives REF with no
* current into the string. EN high in trim mode lets the tester read REF.
Xtrim VREF_TRIM REF TRIM_MODE trim_b VDD VSS divider_switch

* control
Xinv_clr  clr_b      CLR        VDD VSS sg13g2_inv_1
Xinv_trim trim_b     TRIM_MODE  VDD VSS sg13g2_inv_1
Xinv_en   en_b       EN         VDD VSS sg13g2_inv_1
Xdrive    filter_on  TRIM_MODE en_b VDD VSS sg13g2_nand2_1
Xinv_on   filter_onb filter_on  VDD VSS sg13g2_inv_1

* wire loads
Xw_uv  FAST_UV VSS cparasitic c=20f
Xw_ov  FAST_OV VSS cparasitic c=20f
Xw_ref REF     VSS cparasitic c=30f
Xw_tap REF_TAP VSS cparasitic c=10f
.ends sense_divider

