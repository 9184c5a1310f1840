==================================
cuadecap design review of the plan
==================================

1 Findings
==========

The plan was reviewed by reading, before any circuit was simulated. Each
failing case below was worked through by hand on the plan, and the table
gives its fix and the bench, row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_cold, VDDH 3.0 V, VDD 1.1 V: the slice switch works saturated, so a
       switch sized as a 70 ohm resistor carries about 6 mA and the droop
       ratio reaches 0.78 to 0.90. A switch sized for 30 to 40 mA empties
       the slice before the droop minimum (0.71 to 0.75).
     - high
     - Each slice is budgeted by its current at turn-on, 20 mA +/- 25% at
       every corner, set by the switch and a series rppd resistor, with the
       gate driver loaded by the real switch gate.
     - droop bench (droop_ratio_typical, droop_ratio); slice bench
       (slice_current)
   * - 2
     - Trim at 27 C and nominal supplies with EN high: every undershoot
       decision fires a slice into the rail being measured, and leaving trim
       mode fires every slice from the stale REF.
     - high
     - The macro is armed only with EN high and TRIM_MODE low. The clocks
       run in trim mode and the filter is bypassed while disarmed.
     - trim bench (trip_point); startup bench (startup_quiet)
   * - 3
     - ss_hot, 1.14 V, a 5-code correction, search one code off: 8.2 mV of
       trip error against a 6 mV budget, and the trim drift at the corner was
       never measured.
     - high
     - The search ends by comparing the neighbouring code. The trim LSB is
       2 mV and the untrimmed offset stays within 4 LSB. The trim bench
       searches at 27 C and nominal supplies and measures the same sample at
       the corner.
     - trim bench (trip_point); offset bench (untrimmed_trip0 to 3); trim
       search tests
   * - 4
     - EN rising at power-up, EN falling during a droop, or CLK stopping:
       stale latch states fire slices or hold the clamp on.
     - high
     - Arming logic in phase_gen with a clock-loss detector. The decision
       latches are cleared while disarmed and REF is precharged through the
       bypass.
     - startup bench (startup_quiet, startup_ready)
   * - 5
     - ss_hot with the step at the typical corner's worst offset reads 0.662
       where its own worst offset gives 0.712. A divide-by-2 clock made the
       phase spacing follow CLK's duty.
     - medium
     - The droop rows sweep eight step offsets of 62.5 ps at every corner.
       The phases come from a Johnson counter on CLK's rising edges.
     - droop bench at every offset
   * - 6
     - ss_cold, 300 ns filter, 200 ns recharge, a comparator trimmed to
       14 mV: recovery takes about 1030 ns.
     - medium
     - Filter time constant 50 to 120 ns and recharge at most 60 ns. The
       recovery bench runs 600 ns on its own.
     - recovery bench (recovery); slice bench (slice_recharge)
   * - 7
     - Gate driver and level shifter NMOS with 3.3 V from gate to source at
       L = 0.45 um, beyond the kit's rating.
     - medium
     - Every sg13_hv NMOS has L of at least 0.6 um and every sg13_hv PMOS at
       least 0.5 um.
     - project test test_hv_length (tests/cases/hv_short.sp must fail)

2 Second review
===============

A second review of the plan, again by reading, raised the five cases below.
Each was checked against the design as built, and the table gives the
outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 28 22

   * - #
     - Failing case
     - Outcome
     - Fix
     - Covered by
   * - 8
     - Slow silicon at VDD = 1.26 V with VDDH = 3.0 V lowers the switch's
       overdrive, so a slice that gives 16 mA at the corners gives under
       14 mA, and fast silicon at 1.14 V with 3.3 V gives about 28 mA. No
       corner moves the two rails apart.
     - held, still open
     - The slice current was characterised at the crossed supplies: 13.2 mA
       at ss, 125 C, 1.26 V, 3.0 V and 28.8 mA at ff, -40 C, 1.14 V, 3.3 V
       against the 15 to 25 mA window. The window cannot hold there with one
       switch and resistor, so the droop ratio at the crossed supplies is
       shown by recorded runs (``make sweep``): 0.641 to 0.712 at ss and
       0.611 to 0.636 at ff (design notes, section 1.33).
     - slice bench; crossed-supply droop runs in runs/crossed_supplies.txt,
       the miss at ss, 125 C listed in signoff/pending
   * - 9
     - Trim mode disarms the macro, which cleared the decision latches that
       UV0 to UV3 read, and bypassed the filter, which tied VREF_TRIM to the
       divider tap.
     - held, fixed
     - CLR is NOT ARM AND NOT TRIM_MODE, so the latches run in trim mode. An
       AND with ARM between each latch and its level shifter keeps the
       slices off. The bypass is open in trim mode, and EN low opens the
       filter path so VREF_TRIM drives REF alone.
     - trim bench (trip_point), which searches on UV0 to UV3 in trim mode
   * - 10
     - Arming did not wait for REF, so a clock restarting during a droop
       could arm with REF at the drooped rail, and leaving trim mode with
       VREF_TRIM at 0 V could fire the clamp.
     - held, fixed
     - ARM rises 144 ns after EN, TRIM_MODE low and CLK present have held,
       with the filter bypassed until then.
     - startup bench (startup_quiet), which leaves trim mode with VREF_TRIM
       at 0 V; a restart during a load step is not simulated yet
   * - 11
     - The tester cannot know the VREF_TRIM voltage that matches a settled
       rail of 1.220 V on each die, and divider mismatch enters the trim.
     - held, fixed
     - In trim mode with EN high the filter stays connected and REF can be
       read on VREF_TRIM. The trim procedure reads it at 1.220 V and then
       drives it at 1.200 V with EN low.
     - trim bench, which reads REF through the pin on each mismatch sample
       before the search
   * - 12
     - The direction of the trim code was not defined, so the comparator and
       the search could disagree and end at a limit code.
     - held, fixed for the transistors
     - A higher code raises the threshold, so the trip point moves deeper.
       The transistor trim bench searches on the transistor comparator, so a
       wrong direction fails the trip_point row.
     - trim bench (trip_point); the real-number model and trim_search logic
       are not built yet and carry this rule

3 Review of the first transistor build
======================================

The first transistor build was read at its netlists, its droop waveforms at
every corner and inner nodes of the droop and latency benches at ss_hot.
The seven cases below were found. Findings 13, 14, 18 and 19 come from the
waveforms, the others from reading. Findings 20 and 21 were found later,
when the drawn detector_core entered the benches. Each row gives the fix as built and the
bench, row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Droop bench at ss_hot, step offset 250 ps: once the rail had drooped
       to 1.07 V the Johnson counter missed CLK edges, PH3 stayed high for
       4.5 ns and its StrongARM held a stale decision, so slice 2 fired
       3 ns late and slice 3 never fired (ratio 0.795).
     - high
     - Every stage of the detection path is designed for VDD at 1.00 V.
       In phase_gen the next master reads the previous slave directly, the
       Johnson inversion has its own inverter, the flops run on a local
       two-inverter clock buffer, and stage 0's master closes one inverter
       later.
     - phases bench at a 1.00 V rail at every corner (rows phase_period_max,
       phase_period_min, phase_low_min, phase_spacing_min,
       phase_spacing_max); droop bench (slices_fired and the printed
       firing times)
   * - 14
     - Latency bench at ss_hot: decision 290 to 520 ps, SR latch and
       inverter 100 ps, ARM gate 250 ps, shifter 510 ps, driver 400 ps,
       1.59 to 1.72 ns against 0.9 ns.
     - high
     - ARM acts as a device in the shifter's pull-down stack, and the
       shifter's decision node drives a single output stage. The comparator
       is rebuilt with a fast preamplifier and a double-tail latch. Stage
       budgets of 250, 250 and 200 ps are rows of their own, still missed
       (design notes, sections 1.19 and 1.24). With the drawn core
       extracted the latency is 1.41 ns at ss_hot (section 1.42).
     - latency row at ss_cold and ss_hot, with the decision, shifter and
       driver times printed beside it; chain bench (shifter_delay,
       driver_delay); comparator bench (comparator_decision)
   * - 15
     - A driver that needs HIGH, the shifter node that rises, waits about
       0.85 ns at ss_hot for the weak cross-coupled PMOS, which cannot be
       widened without losing the output's state while VDDH ramps first.
     - high
     - The output stage is driven from HIGHB, the node that a decision pulls
       down, and HIGHB is released only after HIGH has fallen.
     - latency row; chain bench (switch_release, recharge_gate_lead,
       recharge_gate_lag, driver_quiet); startup_quiet in the VDDH-first
       order
   * - 16
     - Trim bench at tt: trimmed trip points read 26.2 to 28.7 mV below the
       settled rail, at every corner and whatever the code, because the
       preamplifier and the StrongARM carried about 4 mV from one decision
       into the next.
     - high
     - The preamplifier has cascoded outputs with a time constant of 0.08
       to 0.22 ns, and the double-tail latch ends every decision with both
       DI nodes at VSS, so the kick does not depend on the decision. Most
       of the reading came from the trim bench, whose rail step drooped six
       times too far, and which now drives the rail along a computed ramp
       (design notes, section 1.27).
     - comparator bench (comparator_memory, comparator_preamp_tau); trim
       bench (trip_point)
   * - 17
     - The whole run of the first build took 283 to 398 CPU minutes, 124
       of them in the eight start-up runs, against about 250 that CI can
       carry on a smaller machine.
     - high
     - The start-up bench arms once, makes its trim pass only with VDD
       first and stops the clock. KLU replaces the default solver, quiet
       stretches take long time steps, and the droop and trim search runs
       cap their steps only where an edge needs it. The whole .ci/run on
       commit 3f8ef9f took 26.9 minutes and 201 CPU minutes, and on commit
       1d050c4, with the drawn core extracted and its fingers merged, 32.9
       minutes and 231 CPU minutes. The start-up clock has no breakpoints,
       and the offset runs keep their own time step and stop once every
       comparator has flagged.
     - CPU minutes of every bench in the design notes (sections 1.18,
       1.37, 1.43 and 1.49)
   * - 18
     - Every droop run of the first build: OV stood at -16 to -25 V in the
       first time step, where the .ic values that start the macro armed
       disagreed with the circuit.
     - medium
     - The droop and idle benches print the largest excursion of the
       phases, OV and the switch gates outside their rails over the whole
       run. In the whole run on commit cdd641f the largest excursion was
       58 mV (ff_hot) over every corner and offset, so no .ic value was
       changed.
     - droop bench (armed_start at every corner and offset); idle bench
       (excursion_v)
   * - 19
     - In trim mode with EN low REF follows VREF_TRIM through the trim
       switch, a time constant of 5 to 10 ns, so a ramp read at the pin
       lags REF by 0.75 to 1.5 mV.
     - medium
     - The offset bench reads REF minus FAST_UV at the die, at the first
       sampling edge with a changed decision (design notes, section 1.32).
     - offset bench (untrimmed_trip0 to untrimmed_trip3), tests/test_offset.tcl
   * - 20
     - Trim bench at ss_cold: a comparator near its threshold brings its
       output to half the rail up to 1.5 ns after the sampling edge, and
       the bench read every decision 1 ns after it, so a trip point was
       taken one edge late and read up to 2.3 mV deep.
     - medium
     - The detector and offset benches read each decision 1.9 ns after
       its edge, just before the next edge of the same phase (design
       notes, section 1.40).
     - trim bench (trip_point, trim_history); tests/test_detector.tcl
       (decision-slow)
   * - 21
     - Trim bench at ss_hot with the core extracted: trip points from
       -25.3 to -8.9 mV with codes at 0 and 15, because the drawn DI nodes
       carry 6.4 fF of wiring against the 1 fF estimated, which cut the
       trim step to 1.38 mV.
     - high
     - The trim capacitors are 1.6 times as wide and the schematic carries
       the drawn DI wiring, for a step of 2.09 mV on the schematic at tt
       (design notes, section 1.40).
     - trim bench (trip_point) with the core extracted; comparator bench
       (comparator_trim_lsb)

4 Review of the drawn core
==========================

The build with detector_core drawn and extracted was read at its netlists,
the drawn core's sign-off report, the latency bench's stage times at ss_hot
and the droop waveform at ss_cold with the step offset at 187.5 ps. The
revised plan was then reviewed by reading against the specification, the
earlier findings and the circuits. Findings 22, 26 and 27 come from the
build, 30 from a trim through the documented meter, the others from that
reading. Findings 22 to 26 wait for the
redesign of the detection chain, a StrongARM comparator that drives the
DCVS stage directly and a compact core drawn under the bank, so they are
still open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Droop bench at ss_cold, step offset 187.5 ps, core extracted: the
       rail crosses the trip point 1.38 ns after the step, the next
       sampling edge decides "no" and the one after it "yes", 0.74 ns after
       the crossing. GN reaches VDDH/2 1.33 ns after that edge and the
       top plate starts to fall 0.41 ns later, so the active droop bottoms
       out at 71 mV against 99.5 mV (0.713). The comparator holds six
       stages from its sampling edge to OUT, and three sizings and three
       drawn cores brought the extracted latency at ss_hot only from 1.69
       to 1.41 ns (decision 749 ps, shifter 429 ps, driver 236 ps).
     - high
     - A StrongARM comparator whose decision goes straight into the DCVS
       stage, which holds it through the comparator's reset. The UV pins
       take their decisions from a side latch off the timed path.
     - open, waits for the redesigned chain; then the latency row at
       ss_cold and ss_hot with the core extracted and each stage's time
       printed, and the droop rows with each slice's firing time
   * - 23
     - With the shifter and driver kept as they are, extracted at ss_hot
       they take 429 and 236 ps, which leaves 235 ps for the comparator,
       its output stage and their wiring. The fastest StrongARM decision
       measured in the project at ss_hot took 290 ps, so even that chain
       takes at least 955 ps against 0.9 ns.
     - high
     - Stage budgets of 250, 250 and 200 ps on the schematic and at most
       0.15 ns of drawn wiring, which only a compact core can meet. The
       comparator, shifter and driver benches must meet their budgets on
       the schematic before the core is redrawn.
     - open, waits for the redesigned chain; then comparator_decision,
       shifter_delay and driver_delay on the schematic, core_delay and
       latency extracted
   * - 24
     - A quiet rail after re-arming with the input at the threshold, at
       ss_cold with VDD at 1.00 or 1.14 V: both StrongARM outputs fall
       together to about 0.6 V for 100 to 200 ps before they part. Output
       inverters that trip near mid-rail raise OUT and OUTB together, OUT's
       pull-down moves HIGHB by about 1 V against its 1 um holder, and GN
       rises on a "no undershoot" decision.
     - high
     - An output stage that makes OUT and OUTB exclusive, either
       cross-coupled or with inverters whose threshold sits below the
       common-mode stall.
     - open, waits for the redesigned chain; then a row of the project's
       own, the peak of GN over "no undershoot" decisions taken at the
       threshold, at most 0.3 V at ss_cold with VDD at 1.00 and 1.14 V
   * - 25
     - Returning GN's pull-down to VDD instead of VSS: startup_quiet, which
       reads the switch gate, would read 1.14 to 1.26 V against 0.3 V. At
       ff_hot the driver's GN_LOW sense inverter would see 1.26 V on its
       1 um thick-oxide NMOS and conduct from VDDH, tens of microamps a
       driver against 2 uA for the macro, and GN would pass VDD + 0.5 V
       about 100 ps sooner against a break-before-make margin of 10 ps.
     - high
     - The option is dropped, and the redesigned chain keeps GN's
       pull-down on VSS.
     - open, waits for the redesigned chain; then startup_quiet,
       vddh_leakage, recharge_gate_lead and recharge_gate_lag as they
       stand
   * - 26
     - The bench sets 280 pF of passive MIM plus the bank against 400 pF,
       so the macro may take only the footprint of 120 pF. The drawn
       detector_core alone measures 132,440 um2 (1041 um by 127 um) with
       15,000 um2 of MIM for the cascode bias, and the divider's lead,
       compensation and filter capacitors hold about 20,000 um2 more. No
       layout showed the circuits under the bank, so the droop was not
       compared at equal footprint.
     - high
     - The core is redrawn compact in Metal1 to Metal4, inside the bank's
       outline, with the cascode bias decoupling as thick-oxide MOS
       capacitance. The datasheet reports the macro's area as the bank's
       outline plus whatever does not fit under it, with undrawn blocks
       estimated from their device areas, against 266,667 um2.
     - open, waits for the compact core; scripts/area.tcl (``make
       plots``) prints the estimate, and a row of the project's own on the
       drawn core's outline is not built yet
   * - 27
     - signoff/pending, the README and the datasheet said that droop_ratio
       was met at tt, ss_cold and ff_hot, while the droop bench on the same
       circuit gives 0.713 at ss_cold with the step offset at 187.5 ps and
       0.706 at 250 ps. The tables held only the worst figure over all
       corners (0.728 at ss_hot), so no run stood behind the claim for
       each corner.
     - medium
     - The documents give the worst droop ratio of each corner from the CI
       run that they name.
     - the droop table for each corner in the README and the datasheet
   * - 28
     - At tt the worst step offset gives 0.636 and the best 0.604, so the
       trip crossing falls within 62.5 ps after a sampling edge. The rail
       falls about 25 mV/ns there, so a model threshold 1.6 mV shallower
       than the transistors' catches the earlier edge and fires every
       slice one slot sooner, about 3.3 mV of droop against the 5 mV
       allowed. The preamplifier's lag of 0.08 to 0.22 ns, more than one
       offset step, was not in the model.
     - medium
     - The model holds the preamplifier's lag, and its one transistor run
       is taken at the locked offset whose model droop differs least from
       that of its two neighbours.
     - model bench (model_agreement at every corner; met in the .ci/run on
       a clean clone of commit 711c1fb: 0.68, 2.97, 1.99 and 0.93 mV at tt,
       ss_cold, ss_hot and ff_hot)
   * - 29
     - trim_search is signed off with a 10 ns clock, and its five steps of
       128 + 15 + 1 cycles take 7.2 us. At about 2 CPU minutes for 100 ns
       of detector simulation, one search on the transistors far exceeds
       what a CI bench can take, and a faster clock would run the
       synchroniser at a rate that no tester uses.
     - medium
     - The search runs on the transistors outside CI, through d_cosim and
       Icarus, with one mismatch sample at tt, the 10 ns clock and
       SETTLE_CYCLES of 4, about 1 us of detector simulation. Its result
       is recorded, failures too.
     - ``make cosim`` and its record in runs/cosim.txt
   * - 30
     - The trim procedure allowed a 10 Mohm meter, which reads REF 1.3 mV
       low; the trim bench read through 100 Mohm.
     - high
     - The procedure names 100 Mohm, and the trim bench reads the
       datasheet's meter.
     - trim_condition and trip_point rows
