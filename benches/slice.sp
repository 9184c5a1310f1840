* slice current and driver timing
* ---------------------------------------------------------------------------
* slice.sp    slice current and gate driver timing
* ---------------------------------------------------------------------------
.include cells/level_shifter.sp
.include benches/package.inc

.option method=gear reltol=1e-4

* supplies
VDD     vdd     0       {vdd}
VDDH    vddh    0       {vddh}
VSSD    0       vssd    0
VSSB    0       vssb    0

* decision from kit buffers, held for 20 ns
VDECIDE decide_in 0     pwl(0 0 5n 0 5.03n {vdd} 25n {vdd} 25.03n 0)
VDECIDB decideb_in 0    pwl(0 {vdd} 5n {vdd} 5.03n 0 25n 0 25.03n {vdd})
Xdecide decide_in  decide  vdd 0 pin_driver
Xdecidb decideb_in decideb vdd 0 pin_driver

* device under test, driven by the level shifter
XBIAS   vddh    vssd    casg    cascode_bias
XSHIFT  vdd     vssd    vddh    casg    vdd     decide  decideb fireb   level_shifter
XDRIVER vddh    vssd    fireb   gn      gp      gate_driver
XSLICE  vdd     vssb    vddh    gn      gp      bank_slice

* 3 ns charge window
* The window opens when GN crosses VDDH/2. v(elapsed) counts nanoseconds from
* there and v(charge) integrates the bank current in pC. The 1 Gohm resistors
* give the two integrators a DC path for the operating point.
BOPEN   open    0       v = v(gn) > vddh/2 ? 1 : 0
BCLOCK  0       elapsed i = 1m*v(open)
CCLOCK  elapsed 0       1p
RCLOCK  elapsed 0       1g
BCHARGE 0       charge  i = i(VSSB)*v(open)*(v(elapsed) < 3 ? 1 : 0)
CCHARGE charge  0       1p
RCHARGE charge  0       1g

.tran 20p 100n

* measurements
.meas tran leak          avg  i(VDDH)  from=1n   to=4.5n
.meas tran vddh_leak_na  param='-leak*1e9'
.meas tran gn_delay      trig v(fireb) val='vddh/2' fall=1  targ v(gn) val='vddh/2' rise=1
.meas tran gn_delay_ps   param='gn_delay*1e12'
.meas tran turn_on       max  i(VSSB)  from=5n   to=10n
.meas tran turn_on_ma    param='turn_on*1e3'
.meas tran charge_3ns_pc find v(charge) at=20n

* The bank is fully discharged when GP falls, so the 1/e point of the
* recharge is a fixed level between VDD and VDDH.
.meas tran recharge      trig v(gp) val='vddh/2' fall=1  targ v(xslice.ct) val='vddh-0.3679*(vddh-vdd)' rise=1
.meas tran recharge_tau_ns param='recharge*1e9'

.end
