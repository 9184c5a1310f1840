* droop of the active macro against passive decap
.include cells/cuadecap.sp
.include benches/package.inc
.include benches/active.inc
.include benches/armed.inc

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
.param vdd=1.2 vddh=3.3 step_offset_ps=0
.param code0=8 code1=8 code2=8 code3=8
.param tstep={step_offset_ps*1p + 4n}
.param tstop={tstep + 30n}

* ---------------------------------------------------------------------------
* Passive network: 3.6 nF other decap plus 400 pF
* ---------------------------------------------------------------------------
Vboard_p  board_p 0     {vdd}
Xrail_p   board_p vdd_p package_rail
Xreturn_p 0       vss_p package_rail
Xother_p  vdd_p   vss_p die_decap units=3600
Xpassive  vdd_p   vss_p die_decap units=400
Iload_p   vdd_p   vss_p pwl(0 0 {tstep} 0 {tstep+1n} 0.1)

* ---------------------------------------------------------------------------
* Active network
* ---------------------------------------------------------------------------
Vboard_a board_a  0     {vdd}
Vboard_h board_h  0     {vddh}
Bclock   clock_in vss_a V = {vdd} * trapezoid(time, 0.25n, 0.5n, 30p, 0.22n)
Ven      en_in    vss_a {vdd}
Vtm      tm_in    vss_a 0
Rvref    vref     vss_a 100k
Iload_a  vdd_a    vss_a pwl(0 0 {tstep} 0 {tstep+1n} 0.1)
Vstep    step     0     pwl(0 0 {tstep} 0 {tstep+1n} 1)

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.tran 20p {tstop}
.save v(vdd_a) v(vss_a) v(vdd_p) v(vss_p) v(step) v(vddh_a) v(ov)
+ v(xmacro.gn0) v(xmacro.gn1) v(xmacro.gn2) v(xmacro.gn3)
+ v(xmacro.xslice0.ct) v(xmacro.xslice1.ct) v(xmacro.xslice2.ct) v(xmacro.xslice3.ct)
+ v(xmacro.ph0) v(xmacro.ph1) v(xmacro.ph2) v(xmacro.ph3)
.control
set wr_singlescale
set wr_vecnames
run
wrdata droop.dat v(vdd_a,vss_a) v(vdd_p,vss_p) v(step)
+ v(xmacro.gn0,vss_a) v(xmacro.gn1,vss_a) v(xmacro.gn2,vss_a) v(xmacro.gn3,vss_a) v(ov,vss_a) v(vddh_a,vss_a)
+ v(xmacro.xslice0.ct,vss_a) v(xmacro.xslice1.ct,vss_a) v(xmacro.xslice2.ct,vss_a) v(xmacro.xslice3.ct,vss_a)
+ v(xmacro.ph0,vss_a) v(xmacro.ph1,vss_a) v(xmacro.ph2,vss_a) v(xmacro.ph3,vss_a)
.endc
