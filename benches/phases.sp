* four-phase clock at a drooped core rail
* ---------------------------------------------------------------------------
* phases.sp    phase timing at a drooped rail and clock loss
* ---------------------------------------------------------------------------
.include benches/package.inc

* A loose trtol saves a quarter of the run time and moves no edge by more
* than 1 ps. Without a 1 Gohm shunt on every node the operating point found
* a singular matrix at ss, -40 C and a 1.2 V rail. The shunts draw at most
* 1.2 nA a node.
.option method=gear reltol=1e-4 trtol=20 rshunt=1e9
.param vdd=1.2 vddh=3.3 rail=1.0 duty=0.5
.param cycles=50 tfirst=0.2n
.param phase_periods={cycles}
.param clock_cycles={6 + 4*phase_periods + 2}
.param tstop_clock={tfirst + clock_cycles*0.5n}
.param tend={tstop_clock + 10.5n}
.csparam rail={rail}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The rail stands at {rail} whatever the corner's vdd. It is stiff, because
* with the package network the first time steps after the initial
* conditions rang and aborted the run at ff_hot.
Vrail    vdd_a   0      {rail}
Vsense   vdd_a   vdd_phase 0

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* 2 GHz clock through a kit buffer on the same rail. It stops after
* clock_cycles cycles, high when its duty is 50% or less and low otherwise,
* so the 45% and 55% runs test both levels of a stopped clock.
.param stop_level={duty > 0.5 ? 0 : 1}
.param clock_rest={stop_level*rail}
.param clock_pulse={(1 - stop_level)*rail}
.param pulse_width={(stop_level > 0.5 ? 1 - duty : duty)*0.5n - 30p}
Vclock   clock_in 0     pulse({clock_rest} {clock_pulse} {tfirst} 30p 30p {pulse_width} 0.5n {clock_cycles})
Xclock   clock_in clk   vdd_a 0 pin_driver

Renable  en      vdd_a  1k
Rtrim    tm      0      1k

* ---------------------------------------------------------------------------
* Device under test and its loads
* ---------------------------------------------------------------------------
Xphase   vdd_phase 0 clk en tm ph0 ph1 ph2 ph3 arm clr phase_gen

* two comparator clock inputs on each phase
Cph0     ph0     0      60f
Cph1     ph1     0      60f
Cph2     ph2     0      60f
Cph3     ph3     0      60f
Carm     arm     0      40f
Cclr     clr     0      80f

* armed start, as in armed.inc
.ic v(xphase.watch_hi)=0 v(xphase.watch_lo)=0
+ v(xphase.done)={rail} v(xphase.done_bar)=0
.ic v(xphase.s0)=0 v(xphase.s1)=0 v(xphase.s2)={rail} v(xphase.s3)={rail}

.tran 10p {tend}
.save v(vdd_a) v(clk) v(arm) v(ph0) v(ph1) v(ph2) v(ph3) v(xphase.watch_hi) v(xphase.watch_lo) i(vsense)

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Timing figures come from scripts/phases.tcl. Power is taken over ten
* phase periods while the clock runs, so a power run needs cycles=10 only.
.control
set wr_singlescale
set wr_vecnames
run
let tstart = 3e-9
let tpower = tstart + 20e-9
meas tran current avg i(vsense) from=$&tstart to=$&tpower
let power_mw = current*rail*1e3
echo "power_mw = $&power_mw"
wrdata phases.dat v(vdd_a) v(clk) v(arm) v(ph0) v(ph1) v(ph2) v(ph3) v(xphase.watch_hi) v(xphase.watch_lo)
.endc

.end
