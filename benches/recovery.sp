* recovery of the bank after a load step
.include cells/cuadecap.sp
.include benches/package.inc
.include benches/active.inc
.include benches/armed.inc

.param vdd=1.2 vddh=3.3
.param code0=8 code1=8 code2=8 code3=8
.param tstep=4n

Vboard_a board_a  0     {vdd}
Vboard_h board_h  0     {vddh}
Bclock   clock_in vss_a V = {vdd} * trapezoid(time, 0.25n, 0.5n, 30p, 0.22n)
Ven      en_in    vss_a {vdd}
Vtm      tm_in    vss_a 0
Rvref    vref     vss_a 100k
Iload_a  vdd_a    vss_a pwl(0 0 {tstep} 0 {tstep+1n} 0.1)
Vstep    step     0     pwl(0 0 {tstep} 0 {tstep+1n} 1)

.tran 0.1n 204n
.save v(step) v(vss_a) v(vddh_a)
+ v(xmacro.gn0) v(xmacro.gn1) v(xmacro.gn2) v(xmacro.gn3)
+ v(xmacro.xslice0.ct) v(xmacro.xslice1.ct) v(xmacro.xslice2.ct) v(xmacro.xslice3.ct)
.control
set wr_singlescale
set wr_vecnames
run
wrdata recovery.dat v(step) v(vddh_a,vss_a)
+ v(xmacro.gn0,vss_a) v(xmacro.gn1,vss_a) v(xmacro.gn2,vss_a) v(xmacro.gn3,vss_a)
+ v(xmacro.xslice0.ct,vss_a) v(xmacro.xslice1.ct,vss_a) v(xmacro.xslice2.ct,vss_a) v(xmacro.xslice3.ct,vss_a)
.endc
