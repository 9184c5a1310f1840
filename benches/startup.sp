* power-up in either supply order, clock loss and a trim-mode pass
.include cells/cuadecap.sp
.include benches/package.inc
.include benches/active.inc

.param vdd=1.2 vddh=3.3 vdd_first=1
.param code0=8 code1=8 code2=8 code3=8

* ---------------------------------------------------------------------------
* Sequence
* ---------------------------------------------------------------------------
* Each supply ramps in 100 ns with the clock stopped and EN low, and the
* clock starts at 230 ns. The supply order matters only at power-up, so the
* trim-mode pass is made once a corner, in the runs with VDD first: trim mode
* is passed from 235 to 255 ns with EN low, so VREF_TRIM (0 V) drives REF, and
* EN rises at 260 ns, so the macro must arm with REF reloaded from 0 V, which
* is the case after every trim. With VDDH first, EN rises at 235 ns. The
* clock stops 160 ns after EN, once the macro is armed, and stays stopped for
* the last 100 ns.
.param first_on=20n second_on=120n
.param vdd_on={vdd_first > 0.5 ? first_on : second_on}
.param vddh_on={vdd_first > 0.5 ? second_on : first_on}
.param trim_pass={vdd_first > 0.5 ? 1 : 0}
.param tclock=230n tenter=235n tleave=255n
.param ten={trim_pass > 0.5 ? 260n : 235n}
.param tstop_clock={ten + 160n}
.param clock_cycles={floor((tstop_clock - tclock)/0.5n + 0.5)}
.param tend={tstop_clock + 100n}

Vboard_a board_a  0       pwl(0 0 {vdd_on} 0 {vdd_on+100n} {vdd})
Vboard_h board_h  0       pwl(0 0 {vddh_on} 0 {vddh_on+100n} {vddh})
Vclock   clock_in vss_a   pulse(0 {vdd} {tclock} 30p 30p 0.22n 0.5n {clock_cycles})
Vtm      tm_in    vss_a   pwl(0 0 {tenter} 0 {tenter+0.1n} {trim_pass*vdd} {tleave} {trim_pass*vdd} {tleave+0.1n} 0)
Ven      en_in    vss_a   pwl(0 0 {ten} 0 {ten+0.1n} {vdd})
Rvref    vref     vss_a   100

* The running clock sets its own steps. The 0.2 ns limit lets the ramps and
* the stopped clock go by in long steps.
.tran 0.2n {tend}
.save v(vss_a) v(vddh_a) v(xmacro.arm) v(ov)
+ v(xmacro.gn0) v(xmacro.gn1) v(xmacro.gn2) v(xmacro.gn3)
+ v(xmacro.xslice0.ct) v(xmacro.xslice1.ct) v(xmacro.xslice2.ct) v(xmacro.xslice3.ct)

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
.meas tran gn_peak_v max par('max(max(v(xmacro.gn0),v(xmacro.gn1)),max(v(xmacro.gn2),v(xmacro.gn3)))-v(vss_a)')
.meas tran clamp_peak_v max par('v(ov)-v(vss_a)')
.meas tran gate_peak_v param='max(gn_peak_v, clamp_peak_v)'
.meas tran armed when par('v(xmacro.arm)-v(vss_a)')={vdd/2} rise=1
.meas tran charged0 when par('v(xmacro.xslice0.ct)-v(vss_a)')={0.99*vddh} rise=1
.meas tran charged1 when par('v(xmacro.xslice1.ct)-v(vss_a)')={0.99*vddh} rise=1
.meas tran charged2 when par('v(xmacro.xslice2.ct)-v(vss_a)')={0.99*vddh} rise=1
.meas tran charged3 when par('v(xmacro.xslice3.ct)-v(vss_a)')={0.99*vddh} rise=1
.meas tran ready_us param='(max(max(armed, max(charged0, charged1)), max(charged2, charged3)) - ten)*1e6'
.meas tran disarmed when par('v(xmacro.arm)-v(vss_a)')={vdd/2} fall=1
.meas tran clock_loss_ns param='(disarmed - tstop_clock)*1e9'
