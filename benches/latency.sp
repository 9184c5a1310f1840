* sampling edge to switch gate after a rail step past the trip point
.include cells/cuadecap.sp
.include benches/package.inc
.include benches/active.inc
.include benches/armed.inc

.param vdd=1.2 vddh=3.3
.param code0=8 code1=8 code2=8 code3=8

* ---------------------------------------------------------------------------
* Rail step of 30 mV, 10 mV past the trip point
* ---------------------------------------------------------------------------
* A 100 ps charge pulse steps the die rail, and the current that follows
* holds it there against the package. The on-die capacitance is 3.88 nF of
* MIM at the corner's capacitance factor.
.param depth=30m tstep=20n
.param cdie={3.88n*cap_carea/1.5e-15}
.param pulse={cdie*depth/100p}
.param hold={depth/0.2}
.param ramp={depth/4n}

Vboard_a board_a  0     {vdd}
Vboard_h board_h  0     {vddh}
Bclock   clock_in vss_a V = {vdd} * trapezoid(time, 0.25n, 0.5n, 30p, 0.22n)
Ven      en_in    vss_a {vdd}
Vtm      tm_in    vss_a 0
Rvref    vref     vss_a 100k
Iload_a  vdd_a    vss_a pwl(0 0 {tstep} 0 {tstep+1p} {pulse} {tstep+100p} {pulse}
+ {tstep+101p} {hold+ramp*100p} {tstep+10n} {hold+ramp*10n})
Vstep    step     0     pwl(0 0 {tstep} 0 {tstep+1p} 1)

.tran 5p {tstep+6n}
.save v(step) v(vss_a) v(vdd_a) v(vddh_a)
+ v(xmacro.ph0) v(xmacro.ph1) v(xmacro.ph2) v(xmacro.ph3)
+ v(xmacro.gn0) v(xmacro.gn1) v(xmacro.gn2) v(xmacro.gn3)
+ v(xmacro.xdetector.decide0) v(xmacro.xdetector.decide1) v(xmacro.xdetector.decide2) v(xmacro.xdetector.decide3)
+ v(xmacro.fireb0) v(xmacro.fireb1) v(xmacro.fireb2) v(xmacro.fireb3)
.control
set wr_singlescale
set wr_vecnames
run
wrdata latency.dat v(step) v(vdd_a,vss_a) v(vddh_a,vss_a)
+ v(xmacro.ph0,vss_a) v(xmacro.ph1,vss_a) v(xmacro.ph2,vss_a) v(xmacro.ph3,vss_a)
+ v(xmacro.gn0,vss_a) v(xmacro.gn1,vss_a) v(xmacro.gn2,vss_a) v(xmacro.gn3,vss_a)
+ v(xmacro.xdetector.decide0,vss_a) v(xmacro.xdetector.decide1,vss_a) v(xmacro.xdetector.decide2,vss_a) v(xmacro.xdetector.decide3,vss_a)
+ v(xmacro.fireb0,vss_a) v(xmacro.fireb1,vss_a) v(xmacro.fireb2,vss_a) v(xmacro.fireb3,vss_a)
.endc
