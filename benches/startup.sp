* power-up in either supply order, clock loss and a trim-mode pass
.include cells/cuadecap.sp
.include benches/package.inc
.include benches/active.inc

.param vdd=1.2 vddh=3.3 vdd_first=1
.param code0=8 code1=8 code2=8 code3=8

* ---------------------------------------------------------------------------
* Sequence
* ---------------------------------------------------------------------------
* Each supply ramps in 100 ns with the clock stopped and EN low, in the
* order that vdd_first sets, and the clock starts 10 ns after the second
* ramp. The ramps stay at 100 ns, because the gate peak does not move
* steadily with the ramp time (design notes, section 1.46).
*
* The supply order matters only at power-up, so the trim-mode pass is made
* once a corner, in the runs with VDD first. Trim mode is entered 2 ns after
* the clock starts and held for 20 ns with EN low, so VREF_TRIM (0 V) drives
* REF. EN rises 1 ns after trim mode ends, so the macro must arm with REF
* reloaded from 0 V, which is the case after every trim. With VDDH first, EN
* rises 2 ns after the clock starts.
*
* The clock stops 160 ns after EN, about 15 ns after the macro arms, and the
* run ends 20 ns later, twice the clock-loss limit.
.param first_on=5n second_on=105n
.param vdd_on={vdd_first > 0.5 ? first_on : second_on}
.param vddh_on={vdd_first > 0.5 ? second_on : first_on}
.param trim_pass={vdd_first > 0.5 ? 1 : 0}
.param tclock=215n tenter=217n tleave=237n
.param ten={trim_pass > 0.5 ? 238n : 217n}
.param tstop_clock={ten + 160n}
.param tend={tstop_clock + 20n}

* The clock is a 2 GHz sine squared up by tanh, with 60 ps edges (10 to 90%)
* and the mid-rail crossings of a 30 ps pulse starting at tclock. A pulse
* source sets four breakpoints a cycle and the solver restarts with short
* steps at each, which cost about a third more iterations. The window opens
* and closes at the sine's low point, so the clock starts and stops low.
.param clock_lead=110p
Vboard_a board_a  0       pwl(0 0 {vdd_on} 0 {vdd_on+100n} {vdd})
Vboard_h board_h  0       pwl(0 0 {vddh_on} 0 {vddh_on+100n} {vddh})
Bclock   clock_in vss_a   V = {vdd} * ((time > {tclock - clock_lead}) * (time < {tstop_clock - clock_lead})
+                          * (0.5 - 0.5 * tanh(3 * cos(2 * pi * 2e9 * (time - {tclock - clock_lead})))))
Vtm      tm_in    vss_a   pwl(0 0 {tenter} 0 {tenter+0.1n} {trim_pass*vdd} {tleave} {trim_pass*vdd} {tleave+0.1n} 0)
Ven      en_in    vss_a   pwl(0 0 {ten} 0 {ten+0.1n} {vdd})
Rvref    vref     vss_a   100

* The running clock sets its own steps. The 0.2 ns limit holds the ramps
* and the stopped clock to the resolution of the gate peak.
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
