* idle power and high-rail leakage of the armed macro
.include cells/cuadecap.sp
.include benches/package.inc
.include benches/active.inc
.include benches/armed.inc

.param vdd=1.2 vddh=3.3
.param code0=8 code1=8 code2=8 code3=8

* ---------------------------------------------------------------------------
* Armed and quiet: no load, clock running
* ---------------------------------------------------------------------------
Vboard_a board_a  0     {vdd}
Vboard_h board_h  0     {vddh}
Vclock   clock_in vss_a pulse(0 {vdd} 0.25n 30p 30p 0.22n 0.5n)
Ven      en_in    vss_a {vdd}
Vtm      tm_in    vss_a 0
Rvref    vref     vss_a 100k

* ---------------------------------------------------------------------------
* Run: 100 ns warm-up, then 200 ns averaged
* ---------------------------------------------------------------------------
.tran 10p 300n
.save v(vdd_a) v(vss_a) v(vddh_a) i(vboard_a) i(vboard_h)
+ v(xmacro.gn0) v(xmacro.gn1) v(xmacro.gn2) v(xmacro.gn3) v(ov) v(xmacro.arm)
.meas tran vdd_current avg i(vboard_a) from=100n to=300n
.meas tran vddh_current avg i(vboard_h) from=100n to=300n
.meas tran vdd_power_mw param='-vdd_current*vdd*1e3'
.meas tran vddh_leakage_ua param='-vddh_current*1e6'
.meas tran gn_peak_v max par('max(max(v(xmacro.gn0),v(xmacro.gn1)),max(v(xmacro.gn2),v(xmacro.gn3)))-v(vss_a)') from=100n to=300n
.meas tran clamp_peak_v max par('v(ov)-v(vss_a)') from=100n to=300n
.meas tran arm_low_v min par('v(xmacro.arm)-v(vss_a)') from=100n to=300n
