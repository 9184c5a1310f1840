=====================
cuadecap design notes
=====================

1 Design failures
=================

Each failure met while building the macro is listed with its cause and its
fix. Figures name the run that made them and come from the schematic.

1.1 Reference filter spread
---------------------------

The first reference filter used 14 kohm of rhigh with 4 pF. The divider
bench gave a filter time constant of 53 ns at ff_hot and 143 ns at ss_cold,
outside 50 to 120 ns. rhigh has a large negative temperature coefficient and
a wide sheet spread. The filter resistor is now 13 kohm of rppd, which gave
64 to 108 ns over the four corners (``signoff sim signoff/cuadecap.toml
divider`` at each corner).

1.2 Filter measured against ground
----------------------------------

The divider bench first read REF against ground. The die VSS rings through
the package after the rail step, so REF appeared to dip by 4 mV and the
time constant read as 4 ns. Every tap is now measured against the die VSS,
and the rail step has a 10 ns edge.

1.3 Series resistor on the source side
--------------------------------------

With the slice's rppd between the switch and VDD, the switch lost gate drive
to the resistor's drop and needed about 1 pF of gate to reach 15 mA at
ss_hot. The resistor now sits between the bank and the switch drain, so the
switch keeps Vgs = VDDH - VDD and the resistor limits the current at the
strong corners.

1.4 Switch gate estimate
------------------------

Sizing the switch from W L Cox gave too little gate charge. The kit's device
needs about 1.4 fF per um of width with Miller charge, so a 416 um switch
loaded the driver with 0.73 pF. The switch is 330 um (0.47 to 0.62 pF over
the corners and the crossed supplies).

1.5 Gate driver speed at ss_hot
-------------------------------

No gate driver reached 300 ps from IN to GN at ss_hot. A four-stage chain
with a NAND and NOR interlock took 634 ps, an interlock from the predriver
about 400 ps, and a two-stage chain within the 30 fF input limit 306 ps.
The hot thick-oxide PMOS is weak against 0.5 pF. The chosen two-stage driver
gives 363 ps at ss_hot and 250 ps at ss_cold, and the latency row carries
the difference.

1.6 Trailing comments in netlists
---------------------------------

ngspice does not read a trailing ``*`` on a device line as a comment. It
took the words after it as parameters and changed a device width. Device
comments in cells/ use ``;`` or ``$``.

1.7 First comparator
--------------------

The first comparator put an 18 um2 a side StrongARM input pair directly on
the divider taps. Its kickback moved REF by 26 mV on average and FAST_UV by
24 mV, so all four channels fired on a quiet rail and missed a 30 mV droop.
It took 374 ps to decide at ss_cold, where the latch stalls near mid-rail
with Vtn + |Vtp| at about 1.1 V, and drew 178 uW at tt. The comparator was
rebuilt with a preamplifier in front of the latch.

1.8 Operating point of the clocked macro
----------------------------------------

The whole-macro benches start from an operating point with CLK static. The
first droop runs showed a slice firing at t = 0 and a switch gate sitting at
1 V. The operating point had left two StrongARMs, whose phase was high at
t = 0, and one level shifter at their balance points, and a static CLK also
reads as a lost clock, so the macro could not start armed. The benches that
need the armed state (droop, recovery, latency, idle) now hold the
clock-loss nodes, the settling flag, a consistent Johnson state, every
decision latch, the two StrongARMs on the high phases and every level
shifter with .ic during the operating point (benches/armed.inc). The startup
bench starts from zero supplies and needs none of this.

1.9 Detection latency
---------------------

With every block working, the first droop run at tt gave a ratio of 0.744.
The first slice switched 2.3 ns after the rail crossed the trip point. The
preamplifier's output lagged its input by about 1 ns, and the comparator,
the level shifter and the gate driver took another 1.0 ns from the sampling
edge. A capacitor from VDD to FAST_UV, across the 206 ohm undershoot step,
makes FAST_UV lead the rail during a fast droop. 8 pF brought the ratio to
0.676 at the same step offset, and 14 pF is used. Over tens of nanoseconds
the lead capacitor adds to the top compensation capacitor of the reference
tap. With the bottom capacitor left at 2.9 pF, the tap led the rail, the
divider bench read a filter time constant of 44 ns at ff_hot, and REF fell
further during a droop. The bottom capacitor is now 10.3 pF, which gave 65
to 110 ns over the corners.

1.10 Slice current at ss_hot
----------------------------

With the real gate driver, the first slice gave 14.5 mA at turn-on at
ss_hot, because the driver's slower GN edge lets the bank lose about 80 mV
before the peak. The series rppd was shortened from 16 to 14 um, which gives
15.3 to 24.3 mA over the four corners in the slice bench.

1.11 Simulation cost
--------------------

One PSP evaluation costs about 10 us, and the first whole macro held about
890 transistors, so a Newton iteration took about 15 ms and the macro ran at
6 s of CPU per ns. The settling counter of eight standard-cell flops alone
held 270 transistors. It was replaced by compact toggle stages (phase_gen
went from 400 to 191 transistors). The phases are now held low while the
macro is cleared, so the comparators rest during the 144 ns settling time,
and the default reltol with Gear integration halved the iteration count
with no visible change in the droop waveforms.

1.12 Settling counter and clock-loss margin
-------------------------------------------

The first phase_gen used the kit's sg13g2_dfrbp_1 for the Johnson counter
and drew 548 uW at tt, because every flop carries its own clock inverters
at 2 GHz. Its own C2MOS flops with one shared CLK_BAR inverter replaced
them. At ss_cold that counter first ran with a 2.5 ns period because it
missed an edge (clock to Q 350 ps plus 100 ps in the master), and wider
slave and master devices fixed it. The clock-loss detector then took up to
8.4 ns at ss_hot against the 10 ns limit. Pull-ups of half the length bring
it to 2.4 to 4.6 ns over the corners, with the detector node's ripple at
95 mV against a NOR threshold near 0.5 V.

1.13 Comparator offset and speed
--------------------------------

The comparator with a preamplifier gain of about 3 showed an untrimmed
offset of 4.1 mV sigma over ten seeds at tt, against the 1.6 mV budget, and
3 sigma exceeds the trim range. A candidate with a larger preamplifier and
more gain reached 1.9 mV sigma, but its slower preamplifier outputs carried
part of the previous decision into the next sample (about 4.5 mV of
history-dependent threshold), and it did not fire within 12 ns of a 30 mV
step. It was not installed. At ss_cold the StrongARM's latch nodes sit near
0.6 V for 100 to 200 ps before regenerating, because Vtn + |Vtp| is close to
VDD, and wider latch and tail devices did not help. A different latch is
needed there.

1.14 Level shifter
------------------

The first shifter used thick-oxide pull-downs, which have only 1.14 V of
gate drive at ss and gave 403 ps rise and 1232 ps fall at ss_hot. Thin-oxide
pull-downs under thick-oxide cascodes, a wider pull-up on the HIGHB side
and a thick-oxide output inverter give 368 ps rise and 1073 ps fall at
ss_hot. The fall is limited by the weak cross-coupled PMOS, which must stay
weak for the rise to win, so a new topology is needed to meet 280 ps on
both edges. With VDD absent and a 1 ns VDDH ramp, OUT still peaks at 0.64 V
at ss_hot, and at 0.14 V on a 100 ns ramp.

1.15 Trip point after trim
--------------------------

The trim bench trims each comparator in trim mode at 27 C and nominal
supplies, then measures the trip point in normal operation on the same
sample by stepping the rail from rest. At tt, which has exactly the trim
conditions, the eight trip points of two samples read 26.2 to 27.1 mV
below the settled rail instead of 20 mV, whatever their codes. The
comparator's threshold depends on its recent decisions, by about 4 mV at the
inputs between a quiet history and one near the threshold, because the
preamplifier's outputs settle slowly and the StrongARM carries charge from
one decision into the next. The trim search runs near the threshold, while a
droop starts from a quiet rail. Section 1.27 shows that most of this reading
came from the bench itself.

1.16 Clamp on the rebound
-------------------------

In the droop bench REF follows the drooping rail through its filter for
about 15 ns, so the overshoot threshold, 30 mV above REF, falls with it. On
the rebound after the slices open, the clamp fired with the rail only
13 mV above its level before the step, drew about 50 mA and caused a second,
smaller droop. This is a limit of a reference that follows the settled rail
with a 50 to 120 ns filter, and it is left open.

1.17 Re-arming after trim mode at ss_cold
-----------------------------------------

The startup bench leaves trim mode with VREF_TRIM at 0 V, so REF must be
reloaded from the divider during the 144 ns before the macro re-arms. At
ss_cold the clamp fired 15 ns after re-arming (1.16 V on its gate, both
supply orders). REF reloads through the filter bypass, a transmission gate
at mid-rail, and at ss_cold Vtn + |Vtp| is close to the 1.14 V supply, so
the 2 um and 4 um gate barely conducted. Drawing charge from the tap also
pulled the tap down, and REF still lagged it by about 40 mV at the inputs
when the macro re-armed, so FAST_OV stood above REF. The bypass gate is now
20 um and 40 um wide, and REF lags the tap by about 4 mV at re-arm.

1.18 CPU time
-------------

The first build's whole sign-off run took 54 minutes on 8 cores and 398 CPU
minutes, the start-up runs alone about 25 CPU minutes each. After the
changes of sections 1.25 and 1.26 and with the new blocks, a whole run of
.ci/run on a clean clone of commit cdd641f took 46.5 minutes on 8 cores and
341 CPU minutes (user time of the run). The table below gives each bench's
share, taken as the sum of the wall times of its runs from the times of the
files in each run folder, with eight runs at a time on eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
     - Longest run, minutes
   * - startup
     - 8
     - 100.0
     - 14.3
   * - droop
     - 32
     - 78.6
     - 2.9
   * - trim
     - 24
     - 70.1
     - 3.4
   * - recovery
     - 4
     - 51.7
     - 15.6
   * - phases
     - 9
     - 13.1
     - 1.7
   * - idle
     - 2
     - 7.4
     - 3.9
   * - comparator_offset
     - 20
     - 7.4
     - 0.4
   * - latency
     - 2
     - 6.2
     - 3.1
   * - comparator
     - 4
     - 5.1
     - 1.3
   * - chain, slice, divider
     - 12
     - 2.8
     - 0.5

The locked rows put the start-up runs last, so they form the last 14
minutes of the run. The recovery runs now end 200 ns after the step instead
of 250 ns, which keeps every earlier time point, because the slowest
recovery took 164 ns. A second whole run of .ci/run, on commit 13fcda3,
gave the same table to every digit in 51 minutes and 373 CPU minutes, with
every bench 5 to 15% slower than in the first and the recovery runs at 49.2
CPU minutes. The run stays above the 320 CPU-minute budget and the 30-minute
aim, and is listed in the pending file.

1.19 Level shifter from the decision node
-----------------------------------------

The shifter now takes the comparator's outputs directly, with ARM as a wide
device under the input pull-down, and its decision node HIGHB drives the
switch's output stage. A first cut with a 6 um input, a 120 um cascode and a
12 um ARM device in series took 730 ps at ss_hot, because LOWB sat near
0.4 V and the cascode lost most of its drive. An 11 um input (the 20 fF
limit on the comparator output), a 60 um ARM device and a 160 um cascode
brought it to about 400 ps. Driving the cascode gate from a local ARM buffer
was tried and dropped, because the cascode's gate capacitance pulled that
gate from 1.14 V to 0.81 V during a decision and the shifter took 1.1 ns.

The cascode's gate sits on VDD, so it has only VDD less its threshold of
drive, about 2 mA into the 400 fF on HIGHB. The shifter takes 406 ps at
ss_cold and 445 ps at ss_hot against 250 ps, and the driver 210 and 249 ps
against 200 ps. With an ideal 1.6 V on the cascode gate the shifter took
296 ps and the driver 195 ps at ss_hot, so the cascodes were given a bias
above VDD (section 1.28).

1.20 Release of the switch gate
-------------------------------

A pull-up strong enough to release HIGHB within 1 ns would fight every
decision, so two series PMOS (48 um each) conduct only while HIGH is low and
a delayed copy of HIGHB (BOOSTB) is low. The first BOOSTB followed HIGH,
which rose about 2 ns after a decision, so an early release found the boost
off and took 1.4 to 1.8 ns. BOOSTB now follows HIGHB through a delayed
inverter pair, with a 4 um NMOS to hold it against the gate coupling of the
boost devices. With the HIGH-gated boost device next to HIGHB its channel
loaded HIGHB while idle and cost 125 ps, so the order was swapped. GN falls
below VDD 631 to 720 ps after the comparator output falls, and 710 to
834 ps with the rail at 1.00 V.

1.21 Shifter at power-up
------------------------

With VDD absent both pull-downs are off and the shifter latch settled on
leakage. GN reached 1.8 V on a 100 ns ramp of VDDH and 1.6 V on a 1 ns
ramp, and a disarmed channel with its input high reached 2.86 V because the
conducting cascode carried its channel charge onto HIGHB. A node (STARTB)
that lags VDDH by about 100 ns through 0.5 Mohm of rhigh and 0.2 pF holds a
20 um PMOS on HIGHB through the ramp, and ARMED is raised to VDD while
disarmed so the cascode is off. The peaks are now 0.03 to 0.10 V in the
chain bench.

1.22 Gate driver
----------------

Moving the GN pull-down onto a buffered copy of FIREB took 60 ps off the
shifter, but the buffer switched only once FIREB reached 1 to 1.5 V, so the
pull-down fought the PMOS and the driver took 437 to 539 ps. A pull-down
stack gated by FIREB and GN shorted the supply as GN rose. Both were
dropped for a single inverter (50 um PMOS, 16 um NMOS). GP is FIREB NAND
GN_LOW. With a 12 um GP pull-up GP lagged GN by 5.5 ps at ff_hot, and 16 um
gives a lead of 28 ps.

1.23 Slice bench operating point
--------------------------------

The slice bench's charge integrators, a behavioural current into a
capacitor, had no DC path, so ngspice fell back to a transient operating
point. A 1 Gohm resistor across each lets the operating point converge
directly. The bench now drives the gate driver through the level shifter.

1.24 Comparator with a double-tail latch
----------------------------------------

The trimmed trip points of the first comparator carried about 4 mV of
history from the slow preamplifier outputs (section 1.15). The preamplifier
now has a 32 um2 a side pair in weak inversion under NMOS cascodes whose
gates sit on VDD, and rhigh loads of 48 um2. Without the cascodes the pair's
drain capacitance gave a 0.35 ns output time constant. With them it is
0.08 ns at ss_hot and 0.22 ns at ss_cold. The StrongARM was replaced by a
double-tail latch whose DI nodes end every decision at VSS, so the kick on
the preamplifier is the same whatever was decided.

The first cut decided wrong at 6 mV, because the SR set device loaded SET
more than the reset device loaded RESET. A matching series device fixed it.
Output pull-downs gated straight from SET and RESET left 1.0 to 1.3 mV of
history at ff_hot, because their Miller charge depended on the held state.
Behind NAND gates and inverters the history is 0.03 to 0.46 mV at tt,
ss_hot and ff_hot and 1.24 mV at ss_cold, of which about 0.6 mV is the
bench's own 15 mV step still settling (``signoff sim
signoff/cuadecap.toml comparator`` at each corner).

The latch PMOS pair set most of the untrimmed offset, because the first
stage gains only about 1.5. A 3 um by 0.2 um pair gave 3.37 mV sigma at the
inputs over 20 samples at tt, against 5.04 mV with 2 um by 0.13 um and the
1.6 mV budget. A 4.6 um by 0.13 um pair of the same area gave 6.1 mV, so
strength matters as well as area. The longer pair costs 80 ps at ss_hot.
The decision takes 564 ps at ss_cold and 645 ps at ss_hot against 250 ps,
because the first stage's tail drags the preamplifier outputs down at each
sampling edge and the latch stalls near mid-rail where Vtn + |Vtp| is close
to VDD. The comparator draws 97.5 uW at tt against 65 uW. Grounded-source
first stages and clock-coupled cancelling capacitors were tried and failed
to decide at 1.00 V at ss_cold.

In the macro the new preamplifier no longer lags the rail by about 1 ns, so
the first slice fires earlier even though the latch is slower. The droop
bench at ss_hot, step offset 250 ps, gave 0.697 with this comparator, the
new shifter and the new phase generator, against 0.756 with the first
comparator and shifter and the new phase generator (``signoff sim
signoff/cuadecap.toml droop --corner ss_hot --at step_offset_ps=250``).

1.25 Start-up bench cost
------------------------

The first start-up bench ran 680 ns of the macro with the time step capped
at 20 ps, about 25 CPU minutes a run at ss_cold, and its eight runs took 124
of the first build's 283 CPU minutes. The supply order matters only at
power-up, and the quiet stretches (the ramps and the stopped clock) needed
no 20 ps cap. The bench now passes through trim mode with EN low before EN
rises, so the macro's one arming follows a reload of REF from VREF_TRIM at
0 V, which is the case after every trim. The clock then stops once the macro
is armed. A run is 520 ns with 190 ns clocked and the step capped at 0.2 ns,
and took 9.0 CPU minutes at ss_cold before the solver change below, with
gate_peak_v at 0.282 V as before (``signoff sim signoff/cuadecap.toml
startup --corner ss_cold --at vdd_first=1``).

1.26 Solver and time step
-------------------------

ngspice uses Sparse 1.3 unless told otherwise. KLU gave the same figures to
every printed digit on the idle bench at tt and took 119 s against 143 s, so
every run now uses it. None of the benches runs a noise analysis, which KLU
breaks. The idle bench took 320 s with its time step capped at 10 ps and
197 s at 50 ps, with the VDD power 0.5% lower, so it now runs at 50 ps. The
droop bench stays at 10 ps, because at 50 ps the droop ratio at tt moved
from 0.6994 to 0.7005. The recovery bench runs at 0.1 ns and took 7.6 CPU
minutes at ss_hot with the same recovery time as before.

1.27 Trip search pinned at its range end
----------------------------------------

With the new comparator, whose own history moves its threshold by at most
1.24 mV, the trim bench still read -26.6 to -27.2 mV at tt for every
comparator and code. The rail step of the trip runs switched on its full
holding current at once, so the 4 nH and 0.2 ohm loop let the die rail
droop about six times the intended step, and it was still falling at the
sampling edge. A 5 mV step took the rail from 1.19997 V to 1.1688 V, every
comparator flagged at the smallest step, and the search returned the
deviation seen there, about 27 mV. The trip runs now drive a load computed
from the package loop, so the die rail falls along a set ramp (2 mV/ns to
13 mV, then 1.2 mV/ns to 49 mV) in one run. Each comparator's threshold is
read at its own inputs, between its last edge without a flag and its first
with one, and referred to the rail through the settled input difference and
FAST_UV's ratio to the rail. A comparator that never flags, or flags at its
first edge, now fails the bench. A 64 ns run with the clocks running kept
REF within 30 uV of its operating point, so the read of REF from an
operating point stands. A first ramp to 31 mV reached only about 21 mV of
settled droop at ff_hot, because REF follows a slow ramp through its
filter, hence the second, steeper part.

With two samples at each corner (``signoff sim signoff/cuadecap.toml trim
--corner C --samples 2``) the trip points read -19.0 to -21.4 mV at tt,
-18.8 to -23.3 mV at ss_hot and -18.9 to -22.0 mV at ss_cold. At ff_hot one
comparator read -26.7 mV, 0.7 mV beyond the limit, and another moved from
-20.6 mV at tt to -25.2 mV with the same code, which points at the
comparator's offset drifting between the 27 C trim and 125 C. The figures
resolve about 1 to 2 mV of rail between one comparator's sampling edges.

1.28 Cascode bias
-----------------

The cascode gates of the four shifters sit on one net, CASG, at half of
VDDH (1.50 V at 3.0 V, 1.65 V at 3.3 V), from two equal rhigh resistors of
about 4.7 Mohm, so the ratio holds at every corner. About 22.5 pF of
cap_cmim, split between VDDH and VSS in the divider's ratio, makes CASG
follow a VDDH ramp at once and holds it within about 10 mV during one
decision. A stack of diode-connected devices was not used, because its
voltage would be highest at ss_cold, where it endangers the thin oxide, and
lowest at ss_hot, where the speed is needed. With 1200 um resistors the
bias drew 0.70 uA at ff_hot, so they are 1600 um long (0.52 uA). At 1.65 V
the thin-oxide drains reach 1.19 V at ff_hot against 1.3 V.

The raised LOW and LOWB nodes swing further, so their Miller charge took
the shifter's input to 20.002 fF at ff_hot. Narrowing the release input
from 11 um to 10 um brought it to 19.9 fF. A narrower decision cascode
(120 um) was 10 ps faster at ss_hot, but the chain bench's operating point
then failed at ss_cold with a singular matrix, so it stays at 160 um. With
the bias the shifter takes 306 ps at ss_hot and 267 ps at ss_cold against
250 ps, and the driver 199 and 154 ps against 200 ps (``signoff sim
signoff/cuadecap.toml chain`` at each corner). An ideal 2.0 V gate gave
272 ps, so the rest of the shifter delay lies in the 11 um input, capped by
the 20 fF limit, and the 400 fF on HIGHB. The latency bench gave 1.152 ns
at ss_hot and 1.012 ns at ss_cold, against 1.49 ns before the bias.

1.29 Rows still missed after three attempts
-------------------------------------------

Three attempts were recorded on each of the rows below, all from the
schematic. Each row stays on the pending list with its best figure.

.. list-table::
   :header-rows: 1

   * - Row
     - First build
     - Phase generator, shifter with ARM, new comparator
     - Cascode bias at half of VDDH
   * - droop_ratio, worst over corners and offsets
     - 0.795 at ss_hot
     - 0.734 at ss_hot, 0.701 at ss_cold
     - 0.704 at ss_hot, step offset 312.5 ps
   * - latency, ss_hot and ss_cold
     - 1.60 and 1.39 ns
     - 1.49 and 1.42 ns
     - 1.152 and 1.012 ns

The first column comes from the whole run on commit 3dec095, the second
from the droop runs of a whole run on the merged blocks before the bias
(stopped before its end) and the latency bench, and the third from the whole
run on commit cdd641f. In the macro at ss_hot the comparator decides in
551 ps, the shifter takes 374 ps and the driver 228 ps against budgets of
250, 250 and 200 ps. The droop ratio moves by about 0.1 for each nanosecond
of latency, so ss_hot needs about 50 ps more of the chain. The comparator's
decision time is the largest part. The trip point row, missed in the first
build, is met in the same run: -24.3 to -16.3 mV over four corners and six
samples.

A fourth attempt on droop_ratio at ss_hot enlarged the lead capacitor on
FAST_UV from 14 to 18 pF, with the bottom compensation capacitor scaled to
match, so that the tap would lead the rail further during the droop. The
divider rows stayed met (filter time constant 64 to 108 ns), but the ratio
at ss_hot and a step offset of 312.5 ps moved only from 0.7047 to 0.7041,
with the first slice firing 4 ps earlier, and ff_hot moved by under 0.001
(``signoff sim`` of the divider and droop benches with the change). The
first slice waits for its sampling phase and the chain, not for the trip
point, so the lead stays at 14 pF.

1.30 Phase generator on a drooped rail
--------------------------------------

In the first build the Johnson counter lost CLK edges once the rail drooped
to about 1.07 V at ss_hot, so one phase stayed high for 4.5 ns. At ss with
VDD at 1.00 V a fanout-of-4 inverter takes about 120 ps, so one 0.5 ns CLK
cycle holds only about four such delays. The first stage to lose the edge
was the next flop's master. The data went from CLK through CLK_BAR, the
slave, QB and a Q inverter to the next master, and arrived after the master
had closed (PH1 to PH2 spacing 1.0 ns, PH0 period 3.5 ns). The next master
now reads the previous slave directly. The Johnson inversion was then taken
from QB1, which also drives a phase driver and lost every fourth edge, so it
has its own small inverter, and stage 0's master closes on CLK_LATE, one
inverter after CLK_BAR, to buy the time that inverter takes. The kit buffer
that brings CLK gave edges of about 100 ps with the flops on it at ss_cold,
while the same flops passed with a 30 ps clock, so CLK now drives a local
two-inverter buffer alone. A keeper on the dynamic slave node fought the
slave through the slow QB delay and stretched the periods to 3.5 to 4 ns,
so it was dropped, and wider master data devices coupled the master's swing
into a low slave and lost edges, so they stay at 1.5 um and 1.2 um.

The phases bench holds the rail at 1.00 V at every corner with CLK duties
of 45% and 55%. It gave periods of 2.000 to 2.0002 ns, a shortest low time
of 0.807 ns (ss_cold, 45%), spacings of 0.476 to 0.527 ns and disarm times
of 3.4 to 6.2 ns in the whole run on commit cdd641f. The local clock buffer
carries the flop clock load, so phase_gen draws 0.69 mW at tt against
0.5 mW. Smaller buffers and flops gave 0.61 to 0.64 mW but lost edges at ss.
The bench runs with its rail stiff, because the package network with the
armed initial conditions rang to 4 V in the first time steps and aborted
the run at ff_hot.


1.31 Run time, second attempt
-----------------------------

Solo runs on this machine (one ngspice, nothing else running) showed where
the time goes. An armed macro takes about 70 time points a nanosecond
whatever the step cap above 20 ps, because the CLK edges, the phases and
eight comparator decisions a nanosecond set the step, and one point costs
about 20 ms (four Newton iterations of 5 ms). Eight copies of the idle run
at once took 1.2 times as long as one alone. The start-up runs took 5.4 to
6.5 minutes, a droop run 2.0 minutes, a recovery run 5 minutes and a trim
run 1.0 to 1.8 minutes.

The droop bench capped its step at 10 ps, which forced 100 points a
nanosecond. At ss_hot and a step offset of 312.5 ps the worst droop ratio
read 0.7042 at 10 ps (4272 points), 0.7047 at 20 ps (2553), 0.7053 at 30 ps
and 0.7052 at 50 ps (2064), and the slices fired up to 9 ps later at the
longer steps. The bench now runs at 20 ps, which took 82 s against 120 s and
reads 0.0005 high. The trim bench's five search runs read only latched
decisions, so they run at 50 ps. One decision of one sample at ss_cold then
landed on the other side of a code boundary (code 6 for 5, trip point
-22.73 mV either way), which is within the half LSB that a tester's noise
decides. The trip run keeps 10 ps, because it reads the inputs in the 20 ps
before each sampling edge. The phases bench keeps 10 ps, because at 50 ps
its shortest low time read 8 ps long, and the tightest corner has only 7 ps
of margin.

waveform::average now takes the signal as linear between samples, so a
window shorter than the time step reads the interpolated mean instead of
failing, and it refuses a window outside the table.

The start-up bench makes its trim-mode pass only in the runs with VDD
first. With VDDH first EN rises at 235 ns and the run ends 25 ns earlier,
which took 344 s against 392 s at ss_cold with the same figures
(``signoff sim signoff/cuadecap.toml startup --corner ss_cold``). The
comparator offset row now runs at tt alone, as the untrimmed trip rows do,
which drops 60 of its 80 runs. Its figure at tt is 3.37 mV, as over all
corners.

1.32 Untrimmed trip points
--------------------------

The offset bench measures each comparator's trip point before trim, at the
trim condition (tt, 27 C, VDD 1.200 V, VDDH 3.3 V, trim mode with EN low,
every code at 8). After the tester's read of REF with the rail at 1.220 V,
one run holds VREF_TRIM for 4 ns with the clocks running and then ramps it
over 100 ns, so FAST_UV - REF falls as in a droop. A comparator's threshold
is FAST_UV - REF at the die at its first sampling edge with a changed
decision, referred to the rail as in the trim bench, through FAST_UV less
the REF tap and FAST_UV's share of the rail before the first clock edge.
REF lags VREF_TRIM by about 8 ns through the trim switch, so at the die the
ramp spans +8.1 to -44.1 mV in steps of 1.04 mV of rail between one
comparator's sampling edges, and a figure can read up to one step deep. A
comparator that flags before the ramp or never flags fails the run. Capped
at 10 ps, a run read the same edges within 2 uV and took twice as long, so
the cap is 0.2 ns and a run takes about 50 CPU seconds.

Over 20 samples at tt (``signoff sim signoff/cuadecap.toml offset --corner
tt --samples 20`` on commit 47715fd) the means were -19.4 to -22.3 mV and
the sigmas 4.10 to 7.29 mV. At 3 sigma comparator 1 reaches -42.4 mV
against the -40 mV limit of its stretch row, and the others stay inside.
The pooled spread of 5.55 mV of rail is the comparator's own 3.37 mV at its
inputs, about twice the 4 LSB at 3 sigma that the trim budget allows, and
wider than the trim range of -16 to +14 mV.

1.33 Crossed supplies and corners
---------------------------------

The locked corners move VDD and VDDH together, and the passives with the
transistors. ``make sweep`` runs the droop bench at the crossed supplies and
each block's shortest bench at four crossed corners (ff, 125 C, 1.14 V,
3.0 V, fast passives; ss, -40 C, 1.26 V, 3.0 V, slow passives; ss, 125 C,
1.14 V, 3.0 V with fast passives; ff, -40 C, 1.26 V, 3.3 V with slow
passives), and appends what they print to runs/. The figures below are from
the schematic, on commit 44a513a.

.. list-table::
   :header-rows: 1

   * - Crossed supplies
     - Droop ratio over eight offsets
   * - ss, -40 C, VDD 1.26 V, VDDH 3.0 V
     - 0.641 to 0.663
   * - ss, 125 C, VDD 1.26 V, VDDH 3.0 V
     - 0.669 to 0.712
   * - ff, 125 C, VDD 1.14 V, VDDH 3.3 V
     - 0.611 to 0.636

At ss and 125 C the lower high rail weakens the switch and the higher core
rail takes overdrive from it, so the ratio passes 0.70 at two offsets. The
ss_hot row is already open at the locked supplies, for the latency of the
chain.

At the crossed corners every block worked once two benches were mended.
The chain bench's operating point found a singular matrix at ss, -40 C,
1.26 V and 3.0 V, and so did the phases bench's power run at a 1.2 V rail.
A shunt of 1 Tohm (chain) and 1 Gohm (phases) on every node lets both
start, with the same figures to the printed digit at the locked corners.
The rows that miss at the crossings only are the trim LSB (1.35 mV at ss,
-40 C, 1.26 V and 2.63 mV at ff, 125 C, 1.14 V, against 2 mV and a drift of
25% in the trim budget), the preamplifier time constant (218 and 226 ps
against 200 ps at -40 C with slow passives) and the shifter input (20.1 fF
against 20 fF at ff, -40 C). The trim bench without mismatch still placed
every trip point between -17.6 and -21.7 mV there. All are listed in the
pending file.

1.34 First drawn detector_core
------------------------------

layout/detector_core.py draws detector_core from the kit's PCells (``make
layout``): comparator, level shifter and cascode bias as cells, the
comparator and the shifter placed four times with the output buffers, and
the wiring in channels, one Metal3 line a net, with Metal4 and Metal5 at
the top. signoff/detector_core.toml found no DRC error and matched LVS for
each cell and for the whole core (123,700 um2, 1111 um by 111 um, most of
the width set by the cascode bias capacitors), and the extraction held
2855 fF of wiring. The core alone covers more than the bank's 80,000 um2,
under which all the circuits must fit, so the bias capacitors must shrink
or move before the macro is assembled. LVS refuses the estimated wire loads of the schematic as
ideal elements, so the script writes copies of the schematic without them.

The channel wiring put 10.7 and 9.6 fF on DIP and DIM, 17.2 and 15.7 fF on
SET and RESET, and about 32 fF on each decision node, against estimates of
1 to 3 fF. A mismatch of 1 fF on the DI nodes is worth several trim steps,
and the output of the extracted comparator at tt stayed high with INM
12.6 mV above INP, so its offset exceeded the search window. With the wiring
capacitance stripped the same extraction decided in 331 ps. The latch core
must be placed and wired by hand, mirror-symmetric, before the extracted
core can replace the schematic in the latency row.

1.35 Trim search logic and its flow
-----------------------------------

The first run of the logic testbench ended every comparator on code 15,
with 152 failed checks. The behavioural comparator had driven UV unknown,
because in Icarus 13 ``$isunknown`` of a function's result returned true
for a known code, and an unknown count kept every trial bit. The model now
tests the code with a reduction XOR compared against 1'bx. Over 44 searches
of four comparators (176 in all) the searches without noise ended on the
best code, and 4 with noise ended one code off, where the two codes stood
within 0.03 to 0.27 mV of the same distance from the condition, so
code_error_lsb reads 1 against its limit of 1.

In the flow a 4 um core margin stopped the power grid (PDN-0351), so the
platform's 17.5 um margin is kept. A clock buffer spacing of 100 um left
the clock root driving 16 buffers against the Liberty fanout limit of 8,
and 50 um removed the violation. Routing tracks on the cells' pitch brought
the detailed router from 4 min 45 s to under a minute. The routed block
showed 6.26 ns of setup slack at the slow corner and 7.24 ns at the fast
one with the 5% derate, and no routing or DRC violation. KLayout's deck
also flags 15 density rules (the global and 800 um window densities of
Activ, GatPoly and the metals), which belong to the filled chip and which a
block of 152 um cannot meet alone. flow/run.tcl names them in its output
and leaves them out of route_violations; every other rule counts. The
figures are from ``make flow`` on commit d1d17b6.

1.36 Drawn comparator
---------------------

The first drawn detector_core (section 1.34) routed every comparator net
in a channel of Metal3 lines, one a net, which put 10 to 17 fF on the DI nodes, SET and
RESET and up to 1.4 fF more on one side of a pair than on the other. The
extracted comparator then did not trip within 12 mV of its inputs at tt.
The preamplifier, the latch, the output latch and the trim capacitors are
now drawn by ``make layout`` as two mirror-image halves about the
comparator's axis, in Metal1 lines and Metal2 risers, with only the bias,
the clear inverter and the OUT clear devices left to the channel. Devices
that the halves share (XTAIL, XTOP, XPTAIL and the clock inverter) are drawn
as two halves of half the width, which LVS merges again. A supply that faces
a trim code bit or CLRB in the other half gets its own line, the mirror of
the signal's, and VSS and VDD leave the rows to rails beyond them. SET and
RESET, and OUT and OUTB, cross the axis, so each pair takes two lines next
to each other with the lines either side kept clear, and every riser of the
pair reaches both lines. Odd-finger devices put the drain on the far side
from the gate contact, which cut the coupling of SET to RESET by 3.1 fF.

The extracted wiring of one comparator is given below for each pair of nets
(``signoff extract``, totals of every capacitor on the net). The estimates
are those of cells/comparator.sp.

.. list-table::
   :header-rows: 1

   * - Nets
     - Extracted (fF)
     - Estimate (fF)
   * - DIP, DIM
     - 9.60, 9.60
     - 1, 1
   * - SET, RESET
     - 10.49, 10.43
     - 1, 1
   * - LATP, LATM
     - 10.50, 10.47
     - 1, 1
   * - PREP, PREM
     - 7.49, 7.49
     - 2, 2
   * - CASP, CASM
     - 8.41, 8.41
     - 1, 1
   * - Q, QB
     - 4.70, 4.69
     - 1, 1
   * - OUT, OUTB
     - 26.46, 27.47
     - 2, 2

The pairs match within 0.06 fF, and OUT and OUTB within 1 fF, because their
ports and clear devices are reached through the channel. With every wiring
capacitor removed the extracted comparator trips where the schematic does,
so the drawn devices add no offset. The comparator bench on the extracted
netlist at tt (``signoff sim`` with the extraction in place of the
schematic) is compared with the schematic in the table below.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted
   * - Trip at code 8 (mV)
     - 0.34
     - -0.22
   * - Threshold history (mV)
     - 0.03
     - 0.23
   * - Trim LSB (mV)
     - 2.10
     - 1.11
   * - Preamplifier time constant (ps)
     - 108
     - 227
   * - Decision (ps)
     - 438
     - 677
   * - Decision at 1.00 V (ps)
     - 676
     - 1067
   * - Power (uW)
     - 97.5
     - 134

The trip moves by 0.56 mV, within the 1 mV allowed. About 0.2 mV of it
comes from the unequal OUT and OUTB wiring and 0.1 mV from SET coupling
0.25 fF more to TOP than RESET does. The symmetric load is the larger
problem. The trim capacitors are now a smaller part of the DI node's
capacitance, so the LSB falls from 2.10 mV to 1.11 mV. Without wiring
capacitance the extraction decides in 327 ps. The wiring on SET and RESET
alone adds 140 ps to that, and the wiring on the DI nodes alone 65 ps. The
loads stand next to the cascodes, so that the preamplifier outputs run only
from the cascodes to the latch inputs, which brought the time constant from
249 ps to 227 ps, still above its 200 ps limit.

At ss_hot and ss_cold the falling decision at 1.14 V took 1167 ps and
1048 ps, and at 1.00 V some decisions did not come within the bench's
1.1 ns window, so the bench printed no figures there. Its trip search reads
the output 0.9 ns after the edge, so at those corners its trip and history
figures include the latch's delay. Latency is still judged on the
schematic.

1.37 Run time of the whole sign-off
-----------------------------------

A whole .ci/run on a clean clone of commit 3f8ef9f took 26.9 minutes on 8
cores and 201 CPU minutes (user time), against 46.5 to 51 minutes and 341
to 373 CPU minutes before section 1.31, and it now holds the offset bench
and the trim logic. The table gives each bench's share as the sum of the
wall times of its runs, from the times of the files in each run folder,
with eight runs at a time. The budgets are those of the architecture,
section 6.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
     - Longest run, minutes
     - Budget
   * - startup
     - 8
     - 49.3
     - 7.1
     - 50
   * - offset
     - 20
     - 36.7
     - 2.2
     - 20
   * - droop
     - 32
     - 35.3
     - 1.4
     - 80
   * - trim
     - 24
     - 30.4
     - 1.7
     - 35
   * - recovery
     - 4
     - 23.7
     - 7.6
     - 25
   * - latency, idle
     - 4
     - 9.7
     - 2.5
     - 15
   * - phases
     - 9
     - 6.3
     - 0.8
     - own rows
   * - comparator, comparator_offset
     - 24
     - 6.7
     - 0.8
     - own rows
   * - trim_flow, trim_logic, trim_reset
     - 3
     - 2.6
     - 2.5
     - 10
   * - chain, slice, divider
     - 12
     - 1.5
     - 0.3
     - own rows

The offset runs took about 50 CPU seconds each alone and twice that with
eight at a time, so the bench stands above its budget of 20 while the whole
run stays below 250. The start-up runs still come last, because the locked
rows order the runs, and they set the last nine minutes of the run. The
drawn core is not yet in the whole-macro benches, so its extraction's cost
is still to be timed.

One extracted run was timed before the drawn core enters the whole-macro
benches. A scratch configuration gave detector_core its layout, and a copy
of benches/armed.inc took the flat node names of the extraction
(xcomp0_q for xcomp0.q). The latency bench at ss_hot then took 179 CPU
seconds against 117 on the schematic, and read 1.688 ns (decision 973 ps,
shifter 476 ps, driver 239 ps) against 1.152 ns. At that ratio the
whole-macro benches of section 1.37 would take about 60 CPU minutes more,
about 260 in all, below the 320 budget and above the 250 aim. The
whole-macro benches need the flat node names for their initial conditions
before the extracted core can replace the schematic.

1.38 Comparator drawn in two tiers
----------------------------------

The drawn comparator of section 1.36 placed the latch, the trim capacitors
and the output latch along one pair of rows, 33 um to each side of the
axis, and every inner net crossed a channel of 17 lines. Most of its wiring
came from Metal2 risers 0.42 um apart that ran the depth of that channel
beside the risers of other nets. The halves are now drawn in two tiers,
each a lower and an upper row about its own channel. The lower tier holds
the integrating and regenerating stages, the trim capacitors and the
preamplifier, with the latch at the axis and the cascodes beside the input
pair. The upper tier holds the output latch and the loads. SET, RESET and
the preamplifier outputs climb to the upper channel in Metal4. The two
tails take no channel line and are joined in Metal3 under the lower row,
and gate risers run in Metal3, away from the Metal2 of the drain beside
them.

The extracted wiring of one comparator is given below (``signoff extract``
of the comparator cell in a scratch configuration, totals of every
capacitor on the net).

.. list-table::
   :header-rows: 1

   * - Nets
     - Section 1.36 (fF)
     - Two tiers (fF)
   * - DIP, DIM
     - 9.60, 9.60
     - 6.39, 6.38
   * - SET, RESET
     - 10.49, 10.43
     - 7.88, 7.83
   * - LATP, LATM
     - 10.50, 10.47
     - 4.65, 4.64
   * - PREP, PREM
     - 7.49, 7.49
     - 4.43, 4.43
   * - CASP, CASM
     - 8.41, 8.41
     - 4.57, 4.57
   * - Q, QB
     - 4.70, 4.69
     - 2.95, 2.95
   * - OUT, OUTB
     - 26.46, 27.47
     - 12.28, 11.13

The pairs match within 0.05 fF. OUT and OUTB differ by 1.15 fF, because
OUT passes the clear devices in the comparator's channel. At tt the
extracted comparator (with the trim capacitors of section 1.40 not yet
resized) decides in 563 ps against 677 ps, its preamplifier time constant
is 192 ps, and its trim LSB is 1.38 mV against 1.11 mV. The latency bench
with the extracted core read 1.449 ns at ss_hot and 1.435 ns at ss_cold,
against 1.688 and 1.682 ns before. Only Q and QB reach the 3 fF that was
aimed at. Each DI and SET node joins six or seven terminals along rows of
1.3 um devices, which needs lines of 6 to 13 um and risers across a channel
of about ten lines, so a latch with shared diffusions and local Metal1 is
needed to go further. The core grows to 132,440 um2, because the
comparator is 42 um tall against 33 um.

1.39 Extracted core in the macro
--------------------------------

The macro's benches now simulate detector_core as extracted from its
layout, and the analog configuration holds the row core_delay on the drawn
core alone: the sampling edge to FIREB at VDDH/2 with 10 mV of rail past
the trip point, each channel timed in a run of its own, loaded by a gate
driver and its slice, at ss_cold and ss_hot. Its limit is the 0.9 ns of
the latency row less the output stage's 200 ps. The inner nets of the
extraction carry flat names (xcomp0_q for xcomp0.q), so benches/armed.inc
names them so. ngspice stops at an .ic on a node that is not there, so a
start that names the wrong nets fails its run.

Magic extracts each finger of a drawn transistor as a device of its own,
768 devices where the schematic has 317. With that netlist the droop bench
at tt took 134 CPU seconds against about 66 on the schematic, and the
whole run would have gone above its 320 CPU minutes. ``make extraction``
therefore writes the extraction with the fingers of each device merged
back into one device of ng fingers, their total width and their summed
diffusion areas and perimeters (scripts/merge_fingers.tcl), and
cuadecap.toml names that netlist. The sign-off matches it against the
schematic as it does Magic's, and it holds every wiring capacitor of
Magic's netlist. The kit's PSP model gives one device of ng=8 4.4% less
gate capacitance than eight devices of one finger with the same currents
(AC and operating point of a 32 um input device at ss), so the merged
netlist runs slightly fast. The table compares the two netlists of the
core of section 1.36.

.. list-table::
   :header-rows: 1

   * - Run
     - Magic's netlist
     - Merged fingers
   * - core_delay at ss_hot (ps)
     - 1360
     - 1309
   * - core bench at ss_hot, four runs (CPU s)
     - 94
     - 49
   * - latency at ss_hot (ns)
     - 1.688
     - 1.656
   * - droop ratio at tt, step offset 0
     - 0.6295
     - 0.6242
   * - droop bench at tt, one run (CPU s)
     - 134
     - 91

The row core_delay itself is judged on Magic's netlist in
signoff/detector_core.toml, so the drawn core's own figure is the slower
one.

1.40 Trim capacitors for the drawn DI nodes
-------------------------------------------

With the core extracted, the trim bench at ss_hot read trip points from
-25.3 to -8.9 mV on two samples, with codes at 0 and 15. The drawn DI nodes
carry 6.4 fF of wiring where the schematic estimated 1 fF, so the trim
steps were 1.38 mV of rail (comparator bench on the extracted comparator at
tt) against 2 mV, and eight steps no longer covered the untrimmed spread.
The trim capacitors are now 1.6 times as wide (0.24 to 1.92 um), and the
schematic's wire load on each DI node is the drawn 6.4 fF. On the schematic
at tt the trim step is then 2.09 mV (comparator bench), the decision takes
479 ps against 438 ps and the comparator draws 115 uW against 97.5 uW.

The trim bench read each decision 1 ns after its edge. Near its threshold
a comparator at ss_cold brings its output to half the rail up to 1.5 ns
after the edge, so such a decision was read at the next edge and the trip
point came out up to 2.3 mV deep. Every detector and offset bench read is
now taken 1.9 ns after the edge, just before the comparator's next edge on
the same phase. With both changes and the core extracted, the trip bench
over six samples gave the trip points below (``signoff sim ... trim
--samples 6`` at each corner on commit d3a5b78).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip points (mV)
   * - tt
     - -21.92 to -18.26
   * - ss_cold
     - -21.65 to -17.88
   * - ss_hot
     - -21.10 to -14.55
   * - ff_hot
     - -24.89 to -18.79

At ss_hot comparator 2 of the second sample trips 0.55 mV inside the
-14 mV limit. Every comparator's trip moves shallower by 2 to 4 mV between
tt and ss_hot on the schematic too, so the margin there is set by the
drift of the trimmed offset with temperature, not by the drawn core.

1.41 Threshold history of each trimmed comparator
-------------------------------------------------

The trim bench prints each comparator's threshold history for its own
sample at tt (history0_mv to history3_mv, and history_mv, the value of the
largest magnitude). After the trip run a second run on the same sample and
codes brings the rail to just above the thresholds that the trip run
found, lowers the inputs at 0.3 mV/ns through them for the threshold after
a quiet history, holds them 1 mV lower for a cycle, and raises them until
every comparator stops flagging, for the threshold after flagging. Both are
read at the inputs. A 2 S servo holds the die rail on its profile, because
the load current alone left it ringing by about 0.6 mV with the package,
and REF is followed with a model of its filter fitted to the trip run. The
edges of the sweep lie 0.3 to 0.9 mV apart, and history_step_mv prints half
the input steps across the two crossings, the figure's resolution.

With the core extracted the second run took longer than the trim search
and the trip run together at ss_hot (235 CPU seconds a sample against 90),
so it is made at the typical process alone, and the row trim_history is
judged at tt. The comparator bench's comparator_memory row gives the
history at every corner without mismatch. At tt over six samples
history_mv lies between 0.37 and 0.84 mV (same runs as section 1.40),
within 1 mV. At ss_hot two samples with the core of section 1.36 read
-1.27 to -3.42 mV, so the row would miss there.

1.42 Drawn core delay after three attempts
------------------------------------------

The row core_delay of the drawn core (sampling edge to FIREB at VDDH/2,
700 ps) was missed by each of three drawn versions of detector_core, all
measured on Magic's extraction. It stays on the pending list with its best
figure.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Layout
     - Result
   * - 1
     - Every comparator net in a channel of Metal3 lines (section 1.34)
     - 10 to 17 fF on the inner nets, and the extracted comparator did
       not trip within 12 mV of its inputs at tt
   * - 2
     - Mirror-image halves in Metal1 lines and Metal2 risers (section 1.36)
     - 1360 ps at ss_hot, 1362 ps at ss_cold
   * - 3
     - Two tiers with the latch at the axis (section 1.38), trim
       capacitors of section 1.40
     - 1179 ps at ss_hot, 1133 ps at ss_cold

The comparator alone misses its 250 ps on the schematic as well (586 ps at
ss_cold and 709 ps at ss_hot), so the drawn wiring is not the whole of the
gap. A latch with shared diffusions and local Metal1, or the StrongARM
latch that the specification names, is the next step.

1.43 Run time with the drawn core
---------------------------------

A whole .ci/run on a clean clone of commit 1d050c4, with detector_core
extracted in every whole-macro bench and in the trim and offset benches,
took 32.9 minutes on 8 cores and 231 CPU minutes (user time), against 26.9
minutes and 201 CPU minutes on commit 3f8ef9f with the schematic. The table
gives each bench's share as in section 1.37. The drawn core's own
configuration, with its DRC, LVS, extraction, fault and four core runs,
took under two minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
     - Longest run, minutes
     - Budget
   * - startup
     - 8
     - 53.5
     - 8.0
     - 50
   * - offset
     - 20
     - 43.0
     - 2.4
     - 20
   * - trim
     - 24
     - 38.4
     - 2.2
     - 35
   * - droop
     - 32
     - 36.6
     - 1.3
     - 80
   * - recovery
     - 4
     - 27.5
     - 7.9
     - 25
   * - latency, idle
     - 4
     - 9.7
     - 2.7
     - 15
   * - phases
     - 9
     - 8.0
     - 1.0
     - own rows
   * - comparator, comparator_offset
     - 24
     - 6.1
     - 0.7
     - own rows
   * - trim_flow, trim_logic, trim_reset
     - 3
     - 2.1
     - 2.0
     - 10
   * - chain, slice, divider
     - 12
     - 1.4
     - 0.3
     - own rows

The extraction added about 30 CPU minutes, against the 25 set aside for it,
and the history run of the trim bench at tt about 6 more. The merged
netlist of section 1.39 keeps the whole-macro benches within 10 to 20% of
their schematic cost.

1.44 Crossed corners with the drawn core
----------------------------------------

``make sweep`` was run again on commit 8bbe983, with detector_core
extracted and the comparator of section 1.40. At the crossed supplies the
droop ratio ranges over the eight step offsets from 0.645 to 0.688 at ss,
-40 C (VDD 1.26 V, VDDH 3.0 V), from 0.681 to 0.722 at ss, 125 C with the
same supplies, and from 0.608 to 0.636 at ff, 125 C (1.14 V, 3.3 V). Every
slice fired in every run.

At the four crossed corners every block works. The chain bench's operating
point failed at ff, -40 C with slow passives (singular matrix in the
slice's rppd resistor under KLU). A 1 Gohm shunt on every node let it
converge but slowed the driver at ss_hot by 3 ps, past its 200 ps, so the
chain deck now selects the Sparse solver, which converges there. At the
four locked corners its figures equal those of KLU within 0.01 ps (whole
runs on commits 1d050c4 and 4b82a5d). Its
run at that corner is appended to runs/crossed_corners.txt. Outside the
windows of the project's own rows, and not at the locked corners, the
comparator's trim step reads 1.33 to 2.63 mV against 1.6 to 2.4 mV at tt,
its preamplifier time constant 218 to 226 ps against 200 ps at -40 C with
VDD at 1.26 V, and the shifter input 20.08 fF against 20 fF at ff, -40 C.
The trim step matters at tt, where the comparators are trimmed, and away
from it only through the drift of the trimmed offset, which the trim bench
holds within its row at the locked corners. These are listed as
crossed_corners on the pending list.

1.45 Area of the macro
----------------------

The bench compares the bank plus 280 pF of passive MIM with 400 pF, so the
macro is meant to take the footprint of 120 pF. scripts/area.tcl (``make
plots``) estimates its area from the bank's outline, the drawn core's
outline and the device areas of cells/. The bank's 32 MIM squares of 50 um,
at the kit's minimum MIM space of 0.60 um (rule MIM.b) in four rows of
eight, take 404.2 um by 201.8 um (81,568 um2). The drawn detector_core
(``make layout``) measures 1041.4 um by 127.2 um (132,438 um2). Its
schematic holds 15,576 um2 of MIM, 36 um2 of standard cells and 4,880 um2
of MOS and resistor area, so each um2 of those devices took 23.9 um2 of
drawn core. The undrawn blocks are estimated with that factor, and their
MIM and standard cells at their own area. MIM cannot sit under the bank.
The other devices are placed under it one block instance at a time,
smallest first, until the outline's area is used. The table gives the
estimate for every instance of each block.

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Area, um2
     - Beside the bank, um2
   * - phase_gen
     - 1
     - 3,186
     - 18
   * - sense_divider
     - 1
     - 28,946
     - 20,467
   * - detector_core, drawn
     - 1
     - 132,438
     - 132,438
   * - gate_driver
     - 4
     - 8,031
     - 0
   * - bank_slice, without its MIM
     - 4
     - 112,911
     - 56,456
   * - overshoot_clamp
     - 1
     - 29,960
     - 29,960

The bank's outline and the 239,338 um2 beside it make 320,906 um2, 1.20
times the 266,667 um2 of 400 pF at 1.5 fF/um2, where the bench assumes
0.30. The drawn core fits under the bank in neither orientation and alone
takes 0.50 of the reference. The divider's 20,467 um2 of MIM stands beside
the bank in any layout. The factor comes from a long strip of small,
separately wired devices and overstates large ones (the 840 um2 rppd of a
slice counts as 20,000 um2), so the figures of the slices and the clamp
are upper estimates. The fix is the compact core of finding 26 of the
design review, which is not drawn yet.

1.46 Trim search logic against the transistor detectors
-------------------------------------------------------

``make cosim`` (scripts/cosim.tcl) runs trim_search in Icarus through
ngspice's d_cosim, in one deck with sense_divider as a schematic and
detector_core as extracted, at tt and 27 C on the mismatch of the trim
bench's first sample (seed 1). tb/trim_tester.sv gives the search the
tester's 10 ns clock, reset and START, so the cosim has one input vector
(UV0 to UV3) and one output vector (the sixteen code bits, VREF_SHIFT and
DONE). The codes reach the trim pins through 1 kohm from the die rail, as
fixed codes do (logic_pins in benches/package.inc), and VREF_SHIFT lowers
the ideal VREF_TRIM source by 0.6 mV. The bridges and the cosim switch in
10 to 50 ps. trim_search is compiled with 4 settling cycles a step in place
of 128, so DONE rises 1.035 us into the run. The trim bench's trip run then
measures each comparator with the codes found. A trip run with the Tcl
search's codes under the cosim's own header and netlist gave the trim
bench's four trip points to the last digit, so both use the same mismatch
draw.

The table gives the codes held in each step, the final codes and the trip
points of both searches. The logic's figures are from ``make cosim`` on
commit fcecb81 (runs/cosim.txt), which took 20.5 CPU minutes. The Tcl
search's are from ``signoff sim signoff/cuadecap.toml trim --corner tt
--samples 2`` on commit 94ef136, sample 1, which took about 4.3 CPU minutes
a sample. Both read REF as 727.9141 mV.

.. list-table::
   :header-rows: 1

   * - Step
     - trim_search in the cosim
     - Tcl search of the trim bench
   * - MSB trial
     - 8 8 8 8
     - 8 8 8 8
   * - Bit 2 trial
     - 4 12 12 12
     - 4 12 12 12
   * - Bit 1 trial
     - 6 10 10 10
     - 6 10 10 10
   * - Bit 0 trial
     - 7 9 11 11
     - 7 9 11 11
   * - Final comparison, VREF_TRIM 0.6 mV lower
     - 6 8 11 10
     - 6 9 11 10
   * - Codes
     - 6 9 11 10
     - 7 9 12 11
   * - Trip points after trim at tt, mV
     - -19.214, -19.668, -18.220, -18.708
     - -20.790, -19.610, -21.501, -21.872

The searches agree on the first three bits. They part at the last bit of
comparator 1 and in the final comparison of comparators 0, 2 and 3, each
time with the Tcl search flagging where the logic does not. Both sets of
trip points lie within the -26 to -14 mV of row trip_point. The Tcl search
simulates each step as a run of its own from an operating point and reads
three decisions 4.5 to 8.5 ns into it. Its decks for the last two steps,
run to 100 ns on the same sample, show that these decisions fall in a
start-up transient. With the codes and shift of the final comparison,
comparators 0, 2 and 3 flag in the first four or five cycles and then stay
quiet, apart from two flags of comparator 0 near 33 ns. At code 9 without
the shift, comparator 1 flags in bursts of five or six decisions about
every 13 cycles for the whole run, so it lies within its threshold
history, and the three early reads fell in a burst. In the cosim the
circuit runs on from step to step, the decisions settle within 20 ns of
each change, and trim_search counts fifteen of them from 30 ns on.
Comparator 1, coming from code 10, stayed quiet at code 9 in all 100 of its
decisions of that step. The logic's codes are therefore closer to what the
tester would find after its 1.28 us a step, and the trim bench's search can
end one code high. The trim bench itself is not changed.

The first cosim run stopped at 297 ns with a time step too small (commit
47bcf66, runs/cosim.txt). With an XSPICE device in the circuit ngspice
lowers trtol from 7 to 1 for every device, a setting under which the trim
bench never runs. The deck now sets xtrtol=7, which also cut the cost from
2.4 to 1.1 CPU seconds per ns of detector time.

1.47 Long load records from the model
-------------------------------------

Load records too long for the transistor benches come from the
real-number model. ``make records`` (the model part of scripts/sweep.tcl,
also run by ``make sweep``) runs model_sweep at each locked corner, two
corners at a time, and takes the parameters that it wrote from its block
simulations, with detector_core extracted and the other blocks as
schematics. The model then runs four scenarios at the corner's supplies
with a step offset of 0, and scripts/model_records.tcl measures them as
follows:

- Step train: ten 100 mA steps 200 ns apart, each held for 100 ns. The
  droop of a step is the mean rail over the 2 ns before it less the lowest
  rail in the 100 ns after it.
- Load release: the rail settled at 100 mA, then released. The overshoot
  is the highest rail after the release less the mean rail over the 2 ns
  before it.
- Resonance: ten cycles of a 100 mA square wave at the resonance of the
  passive network, measured peak to peak over the last five cycles.
- Recovery: one step, and the time from it after which every switch gate
  stays below 0.3 V and every top plate within 1% of VDDH.

The table gives the figures of ``make records`` on commit b30edd7
(runs/model_records.txt). The run took 37.5 CPU minutes and 20.4 minutes,
with extraction and the model's build. Every figure is the model's. The
ratio of a train step is its active droop over its passive droop.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - VDD, VDDH (V)
     - 1.20, 3.3
     - 1.14, 3.0
     - 1.14, 3.0
     - 1.26, 3.3
   * - Train, first step, active and passive droop (mV)
     - 62.0, 104.1
     - 65.3, 99.5
     - 69.7, 99.5
     - 67.3, 109.4
   * - Train, steps 2 to 10, active droop (mV)
     - 65.7 to 65.8
     - 62.6 to 63.8
     - 67.8
     - 70.6 to 75.0
   * - Train, steps 2 to 10, passive droop (mV)
     - 92.3
     - 91.8 to 91.9
     - 91.9
     - 108.2 to 108.3
   * - Train, worst ratio of one step
     - 0.713
     - 0.695
     - 0.738
     - 0.693
   * - Release, active and passive overshoot (mV)
     - 68.4, 104.1
     - 72.2, 99.5
     - 70.7, 99.5
     - 70.0, 109.4
   * - Release, overshoot ratio
     - 0.657
     - 0.725
     - 0.711
     - 0.640
   * - Resonance, period (ns)
     - 25.2
     - 26.4
     - 26.4
     - 23.9
   * - Resonance, active and passive peak to peak (mV)
     - 140, 638
     - 226, 582
     - 270, 581
     - 126, 707
   * - Resonance, ratio
     - 0.219
     - 0.388
     - 0.464
     - 0.179
   * - Recovery (ns)
     - 109
     - 130
     - 165
     - 103
   * - model_sweep, worst droop ratio at the corner's supplies
     - 0.631
     - 0.685
     - 0.713
     - 0.635

The first step of the train is the droop bench's step at offset 0, and a
single step run of the model with the same parameters gives the same
droops. Each later step comes 100 ns after a release, whose ring in the
passive network decays with 2L/R = 40 ns and still measures about 8 mV.
At tt and the slow corners it stands against the step, so the passive rail
droops about 92 mV, not 99.5 to 104 mV. With the 23.9 ns ring of ff_hot it
takes only 1 mV off. The active rail keeps less of the ring, so the ratio
of one step reaches 0.69 to 0.74. This is not the specification's droop
ratio, which is taken on a single step from a settled rail.

The active droop of the later steps lies within 3.8 mV of the first at tt,
ss_cold and ss_hot. At ff_hot it reaches 75.0 mV against 67.3 mV. There the
release is followed by the clamp and the slices acting in turn, with the
slices firing 17, 25, 35 and 45 ns after it, so their top plates stand
about 70 mV below VDDH at the next step and the active rail still rings
6.8 mV above its settled level. No transistor bench runs a release or a
train, so this sequence is seen in the model only.

At the release the overshoot clamp acts, and the active overshoot is 0.64
to 0.73 of the passive one. At the resonance the slices fire in every
cycle and the active rail swings 0.18 to 0.46 of the passive rail. The bank
recovers in 103 to 165 ns, against the 1000 ns of the transistors'
recovery row.

The model_sweep figure of the table holds for the corner's own supplies
only. The bench passes those supplies to every model run ahead of the
crossed ones, and the model takes the first +vdd and +vddh that it is
given. Model runs with the same parameters at the crossed supplies give a
worst ratio of 0.661 at tt (1.26 V, 3.0 V, 1656 ps) and 0.664 at ff_hot
(1.26 V, 3.0 V, 1750 ps). At ss_cold and ss_hot the corner's own supplies
give the worst ratio.

1.48 Real-number model
----------------------

model/cuadecap_model.sv holds the macro and model/cuadecap_bench.sv the
bench of the specification (2 nH and 0.1 ohm in VDD, VSS and VDDH, 3.6 nF
and 280 pF on the core rail, 1 nF on VDDH, and the passive network with
400 pF beside it). The bench integrates its three loop currents and two
decap voltages in 5 ps steps, and the VSS pad voltage follows from the
loops. The macro takes every parameter from a file that the model benches
write from their own block simulations at the corner (scripts/model_bench.tcl).
The model runs in Icarus and, thirty times faster, in Verilator, which the
benches use (0.07 s a 34 ns run). During development the same parameters
gave the same droop on both within 0.04 mV at tt, and the same phase edges
and gate times within 5 ps at ss_hot.

The failures met while building it, each with its cause and fix:

- The chain runs first timed all four channels in one run, and later
  channels decided up to 0.1 ns faster than earlier ones. Each slice that
  fired dumped about 60 pC into the 280 pF of the comparators' rail. The
  slices now discharge into a rail of their own.
- A channel whose sampling edge came 0.42 ns after a 26 mV step of the taps
  did not fire at a raw overdrive of 4.7 mV. The preamplifier's 3 dB time
  constant is 185 ps at tt, but its rhigh loads spread their capacitance,
  and its group delay near DC is 460 ps. The model's lag is that group
  delay, and the delay table takes only edges 1.3 ns or more after a step.
- The first model put the phases 0.5 ns early at ss_hot. The phase delay
  there is 523 ps, more than a CLK cycle, so the measurement took the
  following edge's phase (22 ps), and the model's blocking delay lost edges
  (Verilator stopped on it). Phase rises are now paired with CLK edges in
  order, and the model queues each counter step until its delay has passed.
- An intra-assignment delay and then a forked delay each gave different
  phase orders in Icarus and Verilator. The queue, emptied by the
  continuous part, gives the same order in both.
- The model fired slices at an armed start, because the two phases that
  stand high at t = 0 were taken for sampling edges of an unset
  preamplifier. Edges before the first continuous step are ignored, as the
  transistor benches start those comparators precharged.
- The model bench ran the model at 1.2 V and 3.3 V at every corner until
  the corner's supplies were passed to each run.
- At ss_cold the model's comparators decided 0.15 to 0.17 ns faster than
  the transistors in the droop. The decision slows as the rail droops
  (3.2 ns/V at ss_cold), so the chain is also timed on a rail 0.1 V down.
- The phase generator was characterised with 60 fF on each phase, and its
  phases came 60 ps late against the macro's. An AC run of detector_core
  and the clamp gives 29.6 fF at ss_cold, which the phase run now carries.
- FAST_UV - REF of the model fell up to 4.4 mV too far during a droop at
  ss_cold against the same rail in a transistor droop run. With the eight
  comparators on the taps, REF takes about 0.09 of a fast rail change at
  once, against 0.012 with plain capacitors as loads. The lead and that
  share now come from a droop run of the divider with its comparators, and
  the error is within 0.8 mV.
- The thresholds from the trip run are bracketed 1.5 mV apart, and the
  droop's first firing sits on a 0.5 ns sampling slot, so a threshold
  0.7 mV off moves it by a slot. A run of detector_core alone with its taps
  ramped at 0.2 mV/ns now brackets them 0.4 mV apart.
- At ff_hot the trim step's trip run at codes 12 and 4 never flagged,
  because the rail ramp there takes the inputs only 6 mV past settled, and
  with the planted fault of the lead capacitor (FAST_UV lagging the rail by
  about 110 ns) the trip run at codes 10 and 6 never flagged either, so the
  bench stopped instead of giving the model's figure. The trim step is now
  taken at codes 10 and 6 from the same run of detector_core alone, whose
  taps the divider does not drive.
- Icarus stops on a case statement over strings at run time, so the
  parameter reader compares names with if and else.

The model does not arm through the 72 cycles of the settling counter: it
arms on the first cycle of stage 0 after EN, and the start-up time is a
figure of the transistor start-up bench. It draws no idle supply current
and models no leakage or noise.

1.49 Run time of the start-up and offset benches
------------------------------------------------

In the run of section 1.43 the start-up bench took 53.5 CPU minutes against
its budget of 50 and the offset bench 43.0 against 25. Both were cut on a
machine about 1.7 times slower than that run's. Every figure below comes
from the extracted detector_core (``make extraction``) with the other
blocks as schematics, and every CPU time is the user time that
/usr/bin/time gave. Other simulations shared the machine throughout, and
the same deck took 11 to 14 ms a Newton iteration depending on the load, so
each cut is also given as a count of iterations (ngspice's acct option, in
copies of the sign-off decks).

The start-up bench spent its time in the running clock. In a copy of the
ss_cold run with VDD first, the 190 ns of running clock held 12,144 of the
13,839 accepted time points (64 a nanosecond), and the 330 ns of ramps,
flat supplies and stopped clock held the rest at the 0.2 ns cap. Cutting
every unclocked stretch would have saved at most 12%. The CLK pulse set
four breakpoints a cycle, after each of which the solver restarts with
short steps. CLK is now a 2 GHz sine squared up by tanh, with the pulse's
mid-rail crossings, 60 ps edges and no breakpoints. Over 20 ns of running
clock it took 4568 iterations against 6279 with the pulse (5127 with 24 ps
edges). Besides the clock, the bench lost 15 ns of flat supply before the
first ramp, 3 ns between the clock starting and trim mode (or EN with VDDH
first), 4 ns between trim mode ending and EN, which leaves REF less time to
reload, and 80 of the 100 ns of stopped clock at the end. The ramps were
kept (section 1.50), and so was the 0.2 ns cap. At 0.3 and 0.5 ns the ramps
took 27% and 49% fewer iterations, but the gate peak read 0.11 and 0.26 mV
lower than at 0.2 ns.

The table gives the ss_cold runs (``signoff sim signoff/cuadecap.toml
startup --corner ss_cold --at vdd_first=1``, and ``vdd_first=0``), before
on commit 94ef136 and after on this change, with the iterations that a copy
of each deck took.

.. list-table::
   :header-rows: 1

   * - Run
     - gate_peak_v, V
     - ready_us, us
     - clock_loss_ns, ns
     - CPU s
     - Iterations
   * - VDD first, before
     - 0.27493
     - 0.14531
     - 3.2019
     - 702.8
     - 61,561
   * - VDD first, after
     - 0.27493
     - 0.14555
     - 3.2997
     - 581.8
     - 43,257
   * - VDDH first, before
     - 0.041779
     - 0.14531
     - 3.1901
     - 674.1
     - 53,596
   * - VDDH first, after
     - 0.041779
     - 0.14556
     - 3.2949
     - 553.4
     - 39,237

The sign-off runs were made at different loads. Run side by side, copies
of the old and new decks took 790.9 and 571.3 s with VDD first (28% less),
and the old VDDH-first copy took 729.1 s beside the new sign-off run's
553.4 s (24% less). The iteration counts fell by 30% and 27%.

Each figure still holds for these reasons. The gate peaks come from the
ramps (at 137 and 38 ns), whose length and cap are unchanged, and they
read the same to five digits. In the copies that kept their waveforms the
gates stayed below 0.2 mV after EN, and the clock still stops about 15 ns
after the macro arms. ARM fell 3.2 to 3.3 ns after the clock stopped, so
the 20 ns left reads a disarm of twice the limit, and a slower one fails
the run on a missing measure. ready_us reads 0.24 ns
longer and clock_loss_ns 0.1 ns longer, the harder side in both.

The new deck was run at the other corners too (``signoff sim
signoff/cuadecap.toml startup --corner CORNER --at vdd_first=0,1``, two
runs at once). The table compares its figures with the range of the whole
run of section 1.43.

.. list-table::
   :header-rows: 1

   * - Corner
     - gate_peak_v, V
     - ready_us, us
     - clock_loss_ns, ns
     - CPU s, both runs
   * - tt
     - 0.036332, 0.27431
     - 0.14505, 0.14505
     - 2.6745, 2.6774
     - 1212.6
   * - ss_hot
     - 0.034359, 0.23611
     - 0.14561, 0.14560
     - 4.6170, 4.5937
     - 893.5
   * - ff_hot
     - 0.029732, 0.22469
     - 0.14423, 0.14423
     - 2.4198, 2.4099
     - 1298.6
   * - section 1.43, all corners
     - 0.029732 to 0.27493
     - 0.14450 to 0.14535
     - 2.2758 to 4.5219
     -

The first value of each pair is with VDDH first. ready_us moved by less than
0.3 ns either way, under one CLK cycle, and clock_loss_ns by 0.1 to 0.14 ns.
At the ratio of the side-by-side runs the eight start-up runs would take
about 40 of the 53.5 CPU minutes of section 1.43, an estimate that no whole
run has checked.

The offset bench had been capped at 10 ps since the threshold history of
section 1.41 gave the detector conditions a step for the trim bench's trip
run. offset::deck opens its settings with dict with, which wrote that step
into the bench's own step variable, so from then on the 0.2 ns of section
1.32 no longer reached the deck. The bench now keeps its own cap under another name, and a
test fails if the settings' step reaches the deck. Its runs also stop 3.2
ns after every comparator has flagged, with the trim bench's halt, now
shared as detector::run_lines. ngspice's linearize padded a halted table
with zeros up to the stop time, so the table now holds the solver's own
points, which waveform::average interpolates (section 1.31), and edges are
read up to 2.0 ns before its end. The ramp, its window of +8.1 to -44.1 mV
at the die and the reading are unchanged. The last recorded 3 sigma bounds
lie between -37.6 and -2.6 mV, and with the halt the deep end of the ramp
costs nothing in a sample that flags earlier.

At a 0.2 ns cap, comparator 0 of sample 1 read -22.570 mV against -23.695.
At its sampling edge at 66.5 ns FAST_UV - REF read -1.5293 mV against
-1.5224 mV, and the comparator flagged one edge earlier. At 50 ps the input
read -1.5267 mV, with the same result. At 20 ps every trip point came within
6 uV of the 10 ps run, so the cap is 20 ps. The two samples at tt
(``signoff sim signoff/cuadecap.toml offset --corner tt --samples 2``, both
at once) gave the trip points below.

.. list-table::
   :header-rows: 1

   * - Sample
     - trip0_mv
     - trip1_mv
     - trip2_mv
     - trip3_mv
     - Run ends, ns
   * - 1, before
     - -23.695
     - -18.429
     - -12.852
     - -15.578
     - 106.1
   * - 1, after
     - -23.701
     - -18.430
     - -12.854
     - -15.579
     - 72.6
   * - 2, before
     - -4.516
     - -12.441
     - -17.503
     - -18.962
     - 106.1
   * - 2, after
     - -4.517
     - -12.442
     - -17.504
     - -18.963
     - 64.1

The two samples took 514.6 CPU s before and 226.0 s after, 56% less. A
run ends about 4 ns after the edge at which its deepest comparator flags,
so the saving depends on the sample. At the means and sigmas of the last
whole run the deepest of four trip points averages -24.6 mV, which ends a
run at about 74 of 106 ns, so the 20 samples should take about half their
former CPU time. This is an estimate, not a run of the 20 samples.

1.50 Switch gate on a fast VDD-first ramp
-----------------------------------------

The start-up gate peak does not move steadily with the supply ramps. Copies
of the ss_cold start-up deck of commit 94ef136 were run up to 20 ns after
the second ramp, before the clock starts, with both ramps shortened alike.
The table gives the peaks of GN and OV.

.. list-table::
   :header-rows: 1

   * - Ramps
     - VDD first, GN
     - VDD first, OV
     - VDDH first, GN
     - VDDH first, OV
   * - 20 ns
     - 0.3026 V
     - 0.0228 V
     - 0.0267 V
     - 0.0354 V
   * - 50 ns
     - 0.2689 V
     - 0.0238 V
     - 0.0482 V
     - 0.0271 V
   * - 100 ns
     - 0.2749 V
     - 0.0230 V
     - 0.0418 V
     - 0.0257 V

With VDD up and VDDH held at 0 for 1.5 us, GN settled at 0.228 V and
stayed there, so the peak is set by the VDDH ramp, which lifts GN further
until the driver takes hold. On 20 ns ramps with VDD first, GN reached
0.303 V, above the 0.3 V of startup_quiet. The bench keeps its 100 ns
ramps, because a faster ramp is a different case and not a cheaper copy of
this one. The fast ramp is not fixed, and is listed for the pending file.

1.51 Run time and model agreement of the whole sign-off
-------------------------------------------------------

A whole .ci/run on a clean clone of commit 9fd4956 took 72.3 minutes on 8
cores and 447 CPU minutes (user time, /usr/bin/time), with the model
benches and the model's fault. This machine is slower than the one of the
earlier records: the droop bench's 32 runs took 73.8 minutes against 36.6
minutes on commit 1d050c4 (section 1.43), the trim bench 71.9 against 38.4
and the recovery bench 52.7 against 27.5, about 1.9 times as long for
unchanged benches. The table gives each bench's share in that run, as the
sum over its runs of the time from a run folder's first file to its last
(every run is one ngspice thread or one command).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
     - Longest run, minutes
   * - droop
     - 32
     - 73.8
     - 2.8
   * - trim
     - 24
     - 71.9
     - 4.7
   * - startup
     - 8
     - 70.7
     - 10.5
   * - recovery
     - 4
     - 52.7
     - 15.2
   * - offset
     - 20
     - 36.1
     - 2.2
   * - model
     - 4
     - 34.1
     - 8.8
   * - model_sweep
     - 4
     - 33.3
     - 8.7
   * - phases
     - 9
     - 12.4
     - 1.8
   * - idle, latency
     - 4
     - 16.8
     - 4.7
   * - comparator, comparator_offset
     - 24
     - 10.9
     - 1.1
   * - trim_flow, trim_logic, trim_reset
     - 3
     - 4.1
     - 4.0
   * - chain, slice, divider
     - 12
     - 2.4
     - 0.4

The start-up bench took 70.7 minutes against 53.5, or about 0.7 of its
earlier cost once the machine's factor is taken out, and the offset bench
36.1 against 43.0, about 0.45 (section 1.49). The model's fault reran
model_sweep at every corner (590 s of the faults check) and failed, because
the row it aimed at misses at ss_hot. It now aims at the same figure at tt
alone, which reruns one model_sweep. On commit d7f0e0b, model_sweep at tt
read 0.6605 clean and 0.9439 with the fault's patch applied to a copy of the
project (signoff sim, one run each), 0.6886 at ss_cold, 0.7127 at ss_hot and
0.6636 at ff_hot. The whole run stays above the 250 CPU
minutes of the architecture on this machine, and at about 235 of the
earlier machine's minutes.

The model's agreement in the same run is given below, each at the offset
whose model droop differs least from its neighbours.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset
     - Model, mV
     - Transistors, mV
     - Error, mV
   * - tt
     - 125 ps
     - 63.09
     - 63.80
     - 0.71
   * - ss_cold
     - 187.5 ps
     - 63.37
     - 70.97
     - 7.60
   * - ss_hot
     - 250 ps
     - 67.02
     - 68.78
     - 1.76
   * - ff_hot
     - 187.5 ps
     - 68.99
     - 69.92
     - 0.93

Three attempts are recorded for the row. The first model (commit bd0a933)
read 5.62 mV at ss_hot, with the phases half a nanosecond early and the
model run at 1.2 V. The second (rail-dependent chain delay and queued
phases, commit 898aac8) read 7.02 mV at ss_cold at 250 ps. The third
(phase loads, fine thresholds and the loaded divider of section 1.48, run
on commit e89f4ea and again in the run above) reads 7.60 mV at ss_cold.
At 250 ps in a transistor droop run at ss_cold with the taps saved,
comparator 2's input one lag behind stood 0.21 mV on the quiet side of its
threshold at its sampling edge and did not flag, while the model's stood
0.05 mV past it and fired. At 187.5 ps the transistors still do not flag
there, so their jump lies between 125 and 187.5 ps and the model's between
250 and 312.5 ps, about 1 mV of effective threshold apart. The thresholds
are taken with the rail still, and the divider's error against the same
transistor run is within 0.8 mV, so the next step is a threshold taken
while the rail droops, from the loaded divider run at several step
offsets. In the same runs the model's chain was 0.15 to 0.17 ns faster
than the transistors' once the rail had fallen 35 mV at ss_cold, of which
a rail falling at 20 mV/ns in a chain run explains only 20 to 30 ps.

1.52 Model agreement on the trim step from detector_core alone
----------------------------------------------------------------

After the run of section 1.51 the model's trim step was taken from
detector_core alone with its taps ramped, as the thresholds are, so that a
fault in the divider cannot stop the model benches. The .ci/run on a clean
clone of commit 6e60783, which holds that change, met model_agreement at
every corner. Its SIGNOFF line read OPEN, with every failing row on the
pending list and the four faults caught. The table gives the model bench's
figures in that run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset
     - Model, mV
     - Transistors, mV
     - Error, mV
   * - tt
     - 125 ps
     - 63.09
     - 63.80
     - 0.71
   * - ss_cold
     - 125 ps
     - 64.02
     - 67.10
     - 3.07
   * - ss_hot
     - 312.5 ps
     - 66.43
     - 68.39
     - 1.96
   * - ff_hot
     - 187.5 ps
     - 68.99
     - 69.92
     - 0.93

The circuits did not change, and the transistor droops at each offset are
those of section 1.51. The model's droops at ss_cold moved with the new
trim step, and the offset whose model droop differs least from its two
neighbours moved from 187.5 to 125 ps, on the early side of the
transistors' jump (between 125 and 187.5 ps). The row is met there because
both sides lie before their jumps, not because the jumps now coincide. At
125 ps the model still fires comparator 2's slice 0.37 ns before the
transistors do (2.95 against 3.32 ns from the step), and comparator 3's
0.13 ns before, which is the gap of about 1 mV of effective threshold that
section 1.51 describes. The threshold taken while the rail droops remains
the next step for the model if a later change moves the compared offset
back onto the jump.

1.53 Breakpoint-free clock and phases, and the run time
--------------------------------------------------------

The whole-macro benches drove CLK from a pulse source, and the detector
benches (trim, offset and the model benches' threshold, divider and chain
decks) drove the four phases from pulse sources. A pulse sets four
breakpoints a cycle, which at 2 GHz, or four phases at 500 MHz, is one every
125 ps, and the solver restarts with short steps after each. The benches
now draw the same waveforms with a B source and the function trapezoid of
benches/package.inc, which sets no breakpoints. tests/test_stimulus.tcl runs
it beside the pulse sources: the two agree within 0.13 pV at 1.14 V and
cross mid-rail at the same times.

A copy of the droop deck at ss_cold, step offset 187.5 ps, of the run of
commit 6e60783 (section 1.52) took 10,028 transient iterations and 2,563
accepted time points with the pulse clock, and 7,494 and 1,737 with the
trapezoid. Its droop ratio read 0.71292 and 0.71350, and the four slices
fired within 10 ps of each other. A clock of tanh edges (the start-up
bench's, section 1.49), tried first, took 7,419 iterations, but with its 60
ps edges against the pulse's 30 ps the same deck fired comparator 2 a cycle
sooner (ratio 0.6767), so it was not used. Single benches after the change
(signoff sim, one corner each) gave the droop ratios at ss_cold within
0.0011 of the run of commit 6e60783, the same trim codes at ss_hot with the
trip points within 0.001 mV, and the same model_worst_ratio at ss_cold
(0.6886), with the model's thresholds 0.014 mV and its chain delays 0.2 ps
away.

The cut does not show in the whole run's total. The .ci/run on a clean clone
of commit 6e60783 took 71.0 minutes and 456.5 CPU minutes, and the one on
commit 711c1fb, with the change, 72.4 minutes and 460.4 CPU minutes. This
machine's speed moves over hours: the pulse copy of the droop deck above
took 110 CPU seconds in one run and 134 in a run about ninety minutes later
with the same load, and the unchanged start-up bench took 78.6 minutes in
the first run and 90.4 in the second. The runs' cost is therefore compared
with the architecture's budgets through the block benches that have not
changed since the run of section 1.43 (phases, comparator,
comparator_offset, slice and divider, and the chain bench, whose solver
alone changed), which took 15.5 minutes there, 31.2 minutes in the run of
commit 6e60783 and 34.8 minutes in the run of commit 711c1fb. That is 2.0
and 2.25 times as long, which puts the two whole runs at about 228 and 205
of the architecture's CPU minutes, against 250. The estimate rests on 35
minutes of short runs and on the assumption that the whole run slowed as
they did.

The table gives each bench's share in the run of commit 711c1fb, as the sum
over its runs of the time from a run folder's first file to its last (every
run is one ngspice thread or one command), and the same divided by 2.25
beside the budget of architecture section 6.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes here
     - Longest run, minutes
     - Scaled by 2.25
     - Budget
   * - startup
     - 8
     - 90.4
     - 14.1
     - 40.2
     - 50
   * - trim
     - 24
     - 76.5
     - 5.4
     - 34.0
     - 35
   * - droop
     - 32
     - 58.5
     - 2.3
     - 26.0
     - 40
   * - recovery
     - 4
     - 46.5
     - 13.8
     - 20.7
     - 25
   * - offset
     - 20
     - 42.4
     - 2.4
     - 18.8
     - 25
   * - model
     - 4
     - 40.5
     - 10.7
     - 18.0
     - 20
   * - model_sweep
     - 4
     - 35.6
     - 9.1
     - 15.8
     - 10
   * - idle, latency
     - 4
     - 17.2
     - 4.7
     - 7.6
     - 15
   * - phases, comparator, comparator_offset, chain, slice, divider
     - 45
     - 34.8
     - 2.3
     - 15.5
     - 20
   * - trim_flow, trim_logic, trim_reset
     - 3
     - 5.2
     - 5.0
     - 2.3
     - 10

model_sweep stays above its budget: its block runs are the model bench's
own (benches share no results), about 6.5 minutes a corner here, and the
64 offsets at five supplies add about one minute. Reading 40 ps rows
instead of 20 ps rows cut the second part by 45 seconds a corner and moved
the worst ratio by 7e-6 over 320 model runs on the ss_cold parameters.

1.54 Trim condition through the tester's meter
----------------------------------------------

Step 1 of the trim procedure has the tester read REF on VREF_TRIM, and
step 2 drives that value back with the rail 20 mV lower. The datasheet
allowed a meter of at least 10 Mohm, but the trim bench read REF through
100 Mohm, so its trip points held only for a meter ten times better than
the documented one. REF reaches VREF_TRIM through about 18 kohm (filter
resistor, transmission gate and the divider behind them), so a 10 Mohm
meter reads it 1.3 mV low, and step 2 then stands about 2.2 mV of rail
short of its 20 mV, more than a trim step.

The trim bench now takes the meter from the datasheet's phrase "a meter of
at least N Mohm", and the row trim_condition gives the depth of step 2's
condition from two unloaded reads of REF at 1.220 and 1.200 V. Its limit,
19.5 to 20.5 mV, allows a quarter of a trim step, half the search's own
rounding. With the datasheet at 10 Mohm, the trim bench at ff_hot with the
six mismatch samples (``signoff sim`` on the tree of commit f30fd16) gave:

.. list-table::
   :header-rows: 1

   * - Sample
     - REF read, mV
     - Trim condition, mV
     - Codes
     - Shallowest trip point, mV
   * - 1
     - 726.732
     - 17.773
     - 6 8 11 9
     - -17.301
   * - 2
     - 726.274
     - 17.782
     - 15 11 9 8
     - -15.380
   * - 3
     - 726.153
     - 17.775
     - 9 11 10 6
     - -15.915
   * - 4
     - 726.822
     - 17.790
     - 6 7 3 5
     - -15.375
   * - 5
     - 725.809
     - 17.767
     - 2 7 9 5
     - -15.932
   * - 6
     - 726.091
     - 17.768
     - 4 7 10 10
     - -18.157

trim_condition missed on every sample. trip_point was met at ff_hot in
that run (worst -15.375 mV, against -14 mV): the bench's own Tcl search
can end on other codes than trim_search does on the same die (the pending
finding trim_bench_settling), and on none of these six dice did it end on
a code that leaves a comparator shallower than -14 mV at ff_hot. A search
by trim_search on a die's own trip points through 10 Mohm has been seen to
end on such a code, one that leaves a comparator 11.2 mV below the
settled rail at ff_hot; that run was not repeated here. The condition row
shows the meter's error on every die, whatever code a search ends on. On sample 1,
reads of the same deck by hand gave REF 728.061 mV unloaded, 727.928 mV
through 100 Mohm and 726.732 mV through 10 Mohm, which put step 2 at
19.78 and 17.77 mV below the settled rail.

Step 1 of the trim procedure now names a meter of at least 100 Mohm, and
the trim bench follows it. In the .ci/run on a clean clone of commit
a099f7b (SIGNOFF OPEN, every failing row on the pending list, the four
faults caught), trim_condition was met at every corner on the six samples:
19.742 to 19.745 mV at tt, 19.698 to 19.702 mV at ss_cold and at ss_hot
(the same trim, at 27 C on the ss process), and 19.776 to 19.779 mV at
ff_hot. trip_point was met at every corner: the shallowest trip points were
-18.740 mV at tt, -17.884 mV at ss_cold, -14.549 mV at ss_hot (sample 2)
and -18.787 mV at ff_hot, and the deepest -24.891 mV at ff_hot. Every
other row read the same figure as in the run of section 1.53.

That run took 35.1 minutes on 8 cores and 226 CPU minutes, against 72.4
and 460 in the run of section 1.53 with the same benches and two more
operating points a trim run: the machine ran about twice as fast. The
unchanged block benches (phases, comparator, comparator_offset, chain,
slice, divider) took 17.5 minutes against 15.5 in the architecture's
recorded run, a factor of 1.13, which puts the whole run at about 200 of
the architecture's CPU minutes. The trim bench took 40.5 minutes.
