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
Bclock   clock_in vss_a V = {vdd} * trapezoid(time, 0.25n, 0.5n, 30p, 0.22n)
Ven      en_in    vss_a {vdd}
Vtm      tm_in    vss_a 0
Rvref    vref     vss_a 100k

* ---------------------------------------------------------------------------
* Run: 20 ns from the clock's start, then 20 cycles of 500 MHz averaged
* ---------------------------------------------------------------------------
.tran 50p 60n
.save v(vdd_m) v(vss_a) v(vddh_m) i(vpin_vdd) i(vpin_vddh)
+ v(xmacro.gn0) v(xmacro.gn1) v(xmacro.gn2) v(xmacro.gn3) v(ov) v(xmacro.arm)
+ v(xmacro.ph0) v(xmacro.ph1) v(xmacro.ph2) v(xmacro.ph3)
.meas tran vdd_power avg par('i(vpin_vdd)*(v(vdd_m)-v(vss_a))') from=20n to=60n
.meas tran vddh_current avg i(vpin_vddh) from=20n to=60n
.meas tran vdd_power_mw param='vdd_power*1e3'
.meas tran vddh_leakage_ua param='vddh_current*1e6'
.meas tran gn_peak_v max par('max(max(v(xmacro.gn0),v(xmacro.gn1)),max(v(xmacro.gn2),v(xmacro.gn3)))-v(vss_a)') from=0 to=60n
.meas tran clamp_peak_v max par('v(ov)-v(vss_a)') from=0 to=60n
.meas tran arm_low_v min par('v(xmacro.arm)-v(vss_a)') from=0 to=60n

* start check
* The largest excursion of the phases and the clamp pin outside the core rail
* and of the switch gates outside VDDH. An armed start that disagrees with
* the circuit shows here in the first time steps.
.meas tran phase_high max par('max(max(v(xmacro.ph0),v(xmacro.ph1)),max(v(xmacro.ph2),v(xmacro.ph3)))-v(vdd_m)')
.meas tran phase_low  max par('v(vss_a)-min(min(v(xmacro.ph0),v(xmacro.ph1)),min(v(xmacro.ph2),v(xmacro.ph3)))')
.meas tran gate_high  max par('max(max(v(xmacro.gn0),v(xmacro.gn1)),max(v(xmacro.gn2),v(xmacro.gn3)))-v(vddh_m)')
.meas tran gate_low   max par('v(vss_a)-min(min(v(xmacro.gn0),v(xmacro.gn1)),min(v(xmacro.gn2),v(xmacro.gn3)))')
.meas tran pin_high   max par('v(ov)-v(vdd_m)')
.meas tran pin_low    max par('v(vss_a)-v(ov)')
.meas tran excursion_v param='max(max(max(phase_high,phase_low),max(gate_high,gate_low)),max(pin_high,pin_low))'
