==================
cuadecap datasheet
==================

1 Description
=============

cuadecap is an active decoupling macro for the 1.14 to 1.26 V core rail
(VDD, VSS) of an application processor on IHP SG13G2. It holds a 120 pF bank
of cap_cmim, split into four 30 pF slices, at the 3.0 to 3.3 V high rail
VDDH. When the core rail droops about 20 mV below its settled level, a
thick-oxide NMOS switch and a series rppd resistor connect a slice's top
plate to VDD. The bottom plates stay on VSS, so the charge that leaves the
slice into VDD returns through VSS and both rails see the same charge. Each
slice delivers about 20 mA for 2 to 3 ns. A slice stays on for every 2 ns
cycle in which its comparator sees undershoot, and a thick-oxide PMOS
recharges it once the rail has recovered.

The droop is sensed by comparing a resistive divider of VDD (FAST_UV) with
an RC-filtered copy (REF), so the trip point follows the settled rail. Four
comparators sample the difference on the four phases of a 500 MHz clock
made from the 2 GHz CLK. Each has a continuous cascoded preamplifier, a
clocked double-tail latch with a 4-bit capacitive offset trim on its inner
nodes, and an output latch that holds the decision for one 2 ns cycle. Each
decision drives a DCVS level shifter whose pull-down stack holds the ARM
device, and the shifter's decision node drives the switch's gate driver
directly. The shifters' thick-oxide cascodes are biased at half of VDDH.
Four untrimmed comparators compare a second tap (FAST_OV) with REF and turn
on an sg13_lv NMOS shunt clamp when the rail stands 30 mV above its settled
level.

2 Ports
=======

The top subcircuit is ``cuadecap`` in cells/cuadecap.sp. Its ports, in
order, are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - VDD, VSS
     - supply
     - core
     - 1.14 to 1.26 V rail that is decoupled
   * - VDDH
     - supply
     - high
     - 3.0 to 3.3 V rail that charges the bank
   * - CLK
     - input
     - core
     - 2 GHz clock, 40 to 60% duty
   * - EN
     - input
     - core
     - 1 arms the macro. In trim mode, 1 connects the filter so that REF can
       be read on VREF_TRIM
   * - TRIM_MODE
     - input
     - core
     - 1 disarms the macro, keeps the decision latches running and connects
       REF to VREF_TRIM
   * - VREF_TRIM
     - analog
     - core
     - reference read or driven by the tester in trim mode, may float
       otherwise
   * - TRIM0_0 to TRIM3_3
     - input
     - core
     - TRIMi_b is bit b of comparator i's code, bit 3 the MSB
   * - UV0 to UV3
     - output
     - core
     - latched undershoot decision of each comparator, held for one 2 ns
       cycle
   * - OV
     - output
     - core
     - clamp on

3 Operation
===========

3.1 Arming
----------

The switches and the clamp act only while ARM is high. ARM rises a counted
settling time of 144 ns after EN is high, TRIM_MODE is low and CLK is
present have all held, so REF has settled through the filter bypass before
a switch may close. ARM falls within 1 ns when EN falls or TRIM_MODE rises,
and within 10 ns of the last CLK edge. While the macro is disarmed and not
in trim mode, the decision latches are cleared, the switch gates and the
clamp gate are low, and the filter resistor is bypassed, so REF follows the
divider with no lag. The phase outputs are held low while the decision
latches are cleared, so the comparators rest during the settling time.

3.2 Trim mode
-------------

With TRIM_MODE high the macro is disarmed, but the phases run and the
decision latches keep working, so UV0 to UV3 carry every decision. The ARM
device in each level shifter's pull-down stack keeps the slices off. REF is
connected to VREF_TRIM through a transmission gate. EN selects the source
of REF. With EN high the filter stays connected and VREF_TRIM can be read
with a high-impedance meter. With EN low the filter path opens, and the
voltage driven on VREF_TRIM sets REF without loading the divider.

4 Trim procedure
================

The trim is done at 27 C, VDDH = 3.3 V. A higher code raises the threshold
of a comparator, so its trip point moves deeper below the settled rail. One
code step is about 2 mV referred to the rail, and code 8 is near zero
offset.

1. Set TRIM_MODE and EN high, hold VDD at 1.220 V, wait 1 us and read
   VREF_TRIM with a meter of at least 100 Mohm. This is REF for a settled
   rail of 1.220 V on this die, divider mismatch included. The meter
   draws REF down through the filter, so step 2 stands a little less than
   20 mV below the settled rail; the table at the end of this section gives
   by how much.
2. Set EN low, hold VDD at 1.200 V and drive VREF_TRIM with the value read.
   The rail now stands 20 mV below the settled rail that VREF_TRIM
   represents.
3. Run trim_search (rtl/trim_search.sv) on the tester with UV0 to UV3 on
   its inputs and its codes on the trim pins.
4. Leave trim mode and program the four codes.

trim_search searches the four comparators at once. A rising START sets the
trial bit of every code, MSB first. Each step waits 128 cycles (1.28 us),
more than ten time constants of the REF filter, and then counts 15
decisions of each comparator, one a cycle. A comparator keeps the trial bit
when at least 8 of its 15 decisions flag undershoot. After the last bit
VREF_SHIFT asks the tester to hold VREF_TRIM half an LSB lower (0.6 mV,
1 mV referred to the rail) for one more step. A comparator that still flags
stands more than half an LSB above the condition, so its code steps up by
one unless it is 15. A search takes 722 cycles (7.2 us at 100 MHz). The
table lists the ports of trim_search.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - CLK
     - input
     - 1
     - tester clock, 100 MHz, rising edge
   * - RST_N
     - input
     - 1
     - asynchronous reset, active low; clears the codes and holds VREF_SHIFT
       and DONE low
   * - START
     - input
     - 1
     - a rising edge starts a search; synchronous to CLK
   * - UV0 to UV3
     - input
     - 1 each
     - decisions of comparators 0 to 3, each through a two-flop synchroniser
   * - TRIM0 to TRIM3
     - output
     - 4 each
     - codes of comparators 0 to 3 for TRIMi_3 to TRIMi_0, bit 3 the MSB
   * - VREF_SHIFT
     - output
     - 1
     - asks the tester to hold VREF_TRIM half an LSB lower for the final
       comparison
   * - DONE
     - output
     - 1
     - high from the end of a search until the next START; the codes are
       final while it is high

The trim bench trims each of six mismatch samples at each corner's process
and passives by steps 1 and 2 through a 100 Mohm meter, and then finds the
trip points at the corner. The table gives, from the .ci/run on a clean
clone of commit a099f7b (detector_core extracted), the depth of step 2's
condition below the settled rail that step 1's read stands for, and the
trip points after trim, against 19.5 to 20.5 mV and -26 to -14 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim condition, mV
     - Deepest trip point, mV
     - Shallowest trip point, mV
   * - tt
     - 19.742 to 19.745
     - -21.872 (sample 1)
     - -18.740 (sample 3)
   * - ss_cold
     - 19.698 to 19.702
     - -21.645 (sample 2)
     - -17.884 (sample 2)
   * - ss_hot
     - 19.698 to 19.702
     - -21.101 (sample 3)
     - -14.549 (sample 2)
   * - ff_hot
     - 19.776 to 19.779
     - -24.891 (sample 6)
     - -18.787 (sample 4)

The trim bench's search is made in Tcl on the transistor detectors, three
decisions a step; trim_search itself runs on them outside CI (``make
cosim``).

5 Integration
=============

The macro was characterised with the bench conditions below. Each rail runs
through 2 nH and 0.1 ohm of package. The core rail carries 3.6 nF of other
on-die decap besides the macro, the macro's own 280 pF, and the load. The
high rail carries 1 nF of on-die decap, which the integrator must provide,
because the recharge of the bank draws up to 250 pC from it after a droop.
CLK, EN and TRIM_MODE come from on-die buffers on the core rail, and each
trim bit is tied to a rail through 1 kohm. VREF_TRIM may float in normal
operation. Its switch is open whenever TRIM_MODE is low. The cascode bias of
the level shifters draws about 0.5 uA from VDDH at all times, which is part
of the idle VDDH figure.

The two rails may come up in either order. The switches and the clamp stay
off during power-up, in trim mode and while CLK is stopped, and EN may rise
once both rails are within their ranges. The macro arms 144 ns after EN
rises with CLK running and TRIM_MODE low (section 3.1).

The droop is compared with 400 pF of passive cap_cmim (266,667 um2 at
1.5 fF/um2), and the bench gives the macro the footprint of its 120 pF bank.
That holds only with the circuits under the bank, in Metal1 to Metal4. The
bank's outline, 32 squares of 50 um at the kit's 0.6 um MIM spacing in four
rows of eight, is 404.2 um by 201.8 um (81,568 um2). The drawn
detector_core measures 1041.4 um by 127.2 um (132,438 um2) and fits under
the bank in neither orientation, and the divider's 20,467 um2 of MIM can
never sit there. The macro's area is therefore the bank's outline plus what
does not fit under it, with the undrawn blocks estimated from their device
areas times the drawn core's ratio of drawn to device area (23.9): 320,906
um2, 1.20 times the 400 pF reference, where the bench assumes 0.30. The
estimate comes from scripts/area.tcl (``make plots``) on the layout of the
run in section 6, and its slice and clamp figures are upper estimates
(section 1.45 of the design notes). The compact core that fits under the
bank is not drawn yet.

The FAST_UV tap carries a 14 pF lead capacitor from VDD, so during a fast
droop the detectors act about 1 ns earlier than the rail alone would make
them. For a step of the rail the tap overshoots for a few nanoseconds, which
makes the trip point for a step shallower than the settled trip point. The
trip point in section 6 is the settled one.

6 Characteristics
=================

The table lists every row of the specification with its limit and the worst
figure over the corners, step offsets and mismatch samples of one whole
sign-off run by .ci/run on a clean clone of commit a099f7b. The
whole-macro rows (droop, recovery, trip point, untrimmed trip points,
latency, idle and start-up) are simulated with detector_core extracted from
its layout and the other blocks as schematics with estimated wire loads,
which the sign-off labels "on the schematic". The trim rows come from the
logic, its testbenches and its routed layout. Rows marked missed
or not measured are on the pending list, and stretch rows gate nothing. The
block budgets of the project's own rows are in the README's table of the
same run. The table is written by scripts/spec_table.tcl from the run's
spec/table.md.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - Worst droop, active over passive, typical corner
     - at most 0.7
     - 0.63629
     -
     - tt step_offset_ps=250
     - met on the schematic
   * - Worst droop, active over passive
     - at most 0.7
     - 0.7283
     -
     - ss_hot step_offset_ps=375
     - missed on the schematic
   * - Peak overshoot after the step, active over passive
     - at most 1
     - 0.13979
     -
     - ff_hot step_offset_ps=250
     - met on the schematic
   * - Switches open and bank recharged after the step
     - at most 1000
     - 164.28
     - ns
     - ss_hot
     - met on the schematic
   * - Undershoot trip point after trim, each comparator
     - at least -26, at most -14
     - -14.549
     - mV
     - ss_hot sample 2
     - met on the schematic
   * - Untrimmed trip point, comparator 0
     - at least -40, at most 0
     - -37.411
     - mV
     - tt, 3sigma of 20 samples
     - met on the schematic (stretch)
   * - Untrimmed trip point, comparator 1
     - at least -40, at most 0
     - -7.6114
     - mV
     - tt, 3sigma of 20 samples
     - met on the schematic (stretch)
   * - Untrimmed trip point, comparator 2
     - at least -40, at most 0
     - -4.5474
     - mV
     - tt, 3sigma of 20 samples
     - met on the schematic (stretch)
   * - Untrimmed trip point, comparator 3
     - at least -40, at most 0
     - -34.086
     - mV
     - tt, 3sigma of 20 samples
     - met on the schematic (stretch)
   * - Sampling edge to switch gate at half the high rail
     - at most 0.9
     - 1.4135
     - ns
     - ss_hot
     - missed on the schematic
   * - VDD power when idle
     - at most 1.8
     - 1.6128
     - mW
     - tt
     - met on the schematic
   * - High-rail leakage when idle
     - at most 2
     - 1.0177
     - uA
     - ff_hot
     - met on the schematic
   * - Peak switch or clamp gate while disarmed and just after re-arming
     - at most 0.3
     - 0.27493
     - V
     - ss_cold vdd_first=1
     - met on the schematic
   * - EN rising to bank charged and detectors armed
     - at most 1
     - 0.14561
     - us
     - ss_hot vdd_first=0
     - met on the schematic
   * - Worst droop, model against transistors
     - at most 5
     - 2.968
     - mV
     - ss_cold
     - met on the schematic
   * - Trim search result against the best code
     - at most 1
     - 1
     - LSB
     - tt
     - met
   * - Failed checks of the self-checking trim bench
     - at most 0
     - 0
     -
     - tt
     - met
   * - Unknown trim outputs after reset, Icarus
     - at most 0
     - 0
     -
     - tt
     - met
   * - Worst slack of the routed trim logic, slow corner, 5% derate
     - at least 0
     - 6.2642
     - ns
     - tt
     - met
   * - Worst slack of the routed trim logic, fast corner, 5% derate
     - at least 0
     - 7.2386
     - ns
     - tt
     - met
   * - Routing and DRC violations of the trim logic
     - at most 0
     - 0
     -
     - tt
     - met

The droop ratio is met at tt and ff_hot and missed at ss_cold and ss_hot.
Its worst value at each corner over the eight step offsets, from the same
run, is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst droop ratio
     - Step offset
     - Status
   * - tt
     - 0.6363
     - 250 ps
     - met
   * - ss_cold
     - 0.7135
     - 187.5 ps
     - missed
   * - ss_hot
     - 0.7283
     - 375 ps
     - missed
   * - ff_hot
     - 0.6422
     - 250 ps
     - met

The corners move VDD and VDDH together. The droop bench was also run with
the supplies crossed at the corners' process and temperature (``make
sweep`` on commit 8bbe983, with detector_core extracted). The table gives
the range of the droop ratio over the eight step offsets.

.. list-table::
   :header-rows: 1

   * - Process and temperature
     - VDD
     - VDDH
     - Droop ratio
   * - ss, -40 C
     - 1.26 V
     - 3.0 V
     - 0.645 to 0.688
   * - ss, 125 C
     - 1.26 V
     - 3.0 V
     - 0.681 to 0.722
   * - ff, 125 C
     - 1.14 V
     - 3.3 V
     - 0.608 to 0.636

7 Waveforms
===========

The droop bench at tt with the load step at the start of a sampling slot is
shown below (``make droop`` in the .ci/run on a clean clone of commit
a099f7b, with detector_core extracted, droop ratio 0.604). The four slices
fire 0.5 ns apart, their top plates fall from 3.3 V towards VDD, and the
recharge starts once the switches open.

.. image:: droop_tt.png

The active and passive die rails at each corner's worst step offset, from
the droop runs of the same sign-off run, are shown below (``make plots``).
The active rail bottoms out about 4.5 ns after the step, before the passive
one at about 7 ns, and rings less afterwards.

.. image:: droop_corners.png

The trip points after trim of the four comparators over the six mismatch
samples at each corner, from the trim bench of the same run, lie between
-24.9 and -14.5 mV (``make plots``).

.. image:: trip_points.png

8 Layout
========

detector_core is drawn from the kit's PCells by layout/detector_core.py
(``make layout``, picture by ``make picture``). The four comparators stand in
a row above the four level shifters, which lie beyond a substrate ring, and
the cascode bias capacitors fill the right-hand end. Each comparator's
preamplifier, latch, output latch and trim capacitors are drawn as two
mirror-image halves in two tiers, the output latch above the rest. The core
measures 132,440 um2 (1041 um by 127 um) and passes DRC and LVS in
``signoff run signoff/detector_core.toml``. Its wiring loads the
comparator's inner nodes with 3 to 8 fF each. Every whole-macro figure in
section 6 is simulated with the core extracted and the other blocks as
schematics with estimated wire loads, and the block benches of the
comparator, shifter and driver simulate schematics. The drawn core's own
row, from the sampling edge to FIREB at VDDH/2 with a gate driver and its
slice as load, read 1179 ps at ss_hot and 1133 ps at ss_cold on Magic's
extraction against 700 ps (signoff/detector_core.toml in the same run).

.. image:: detector_core_layout.png

9 Real-number model
===================

A real-number SystemVerilog model of the macro (model/cuadecap_model.sv,
module ``cuadecap_model``) and of the specification's bench
(model/cuadecap_bench.sv) predicts the droop for system-level work. Its
equations follow the circuit. The divider gives FAST_UV as its share of the
rail plus a first-order lead, and REF as a share of the rail at once plus
the rest through the filter. Each comparator's preamplifier lags the
difference by one time constant, and at its phase's rising edge the
comparator compares it with its threshold, moved by its trim code. A
decision of undershoot ramps the switch gate to VDDH after a chain delay
that grows as the overdrive falls and as the rail droops, and a quiet
decision lets it fall after the release delay. Each slice's discharge
current is a table against gate, top plate and rail, its recharge a table
against VDDH less the top plate, and the clamp a table against the rail.
The phase generator is a Johnson counter whose outputs follow CLK by a
delay that grows as the rail droops.

Every parameter comes from block simulations made at the corner by the
model benches (scripts/model_bench.tcl), never from typed constants. They
are listed below with their source.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block simulation
   * - slice current, recharge current, slice and decap unit capacitance
     - DC sweeps and a ramp of bank_slice's top plate and of one decap unit
   * - divider ratios, filter time constant
     - sense_divider with plain loads, rail stepped 40 mV, 160 ns
   * - FAST_UV lead, REF's share at once
     - sense_divider with the eight comparators as loads, 100 mA load step
   * - thresholds at code 8, trim step
     - detector_core, taps ramped 0.2 mV/ns, at code 8 and at codes 10, 10, 6 and 6
   * - preamplifier lag
     - AC run of detector_core, group delay at 100 MHz
   * - chain delay against overdrive and rail, gate ramps, release, recharge gate
     - detector_core with gate drivers and slices, six runs
   * - phase delays, clock loss
     - phase_gen with the measured clock load of detector_core and the clamp
   * - clamp threshold, delay and current
     - overshoot_clamp, FAST_OV ramped past REF, rail raised

The model's ports are the macro's, with real-valued rails: VDD, VSS and
VDDH are voltages in, and I_VDD and I_VDDH are the currents the macro draws
from VDD and VDDH, returning through VSS (I_VDD is negative while the bank
discharges into the rail). The parameter file is named by the plusarg
``+cuadecap_params=FILE``, and ``+cuadecap_trace`` prints every decision.
``make model`` builds the bench with Verilator (build/model/Vcuadecap_bench)
and Icarus (build/model/cuadecap_bench.vvp). The bench takes
``+scenario=`` step, train, release, resonance or recovery,
``+step_offset_ps=``, ``+vdd=``, ``+vddh=`` and ``+table=FILE``, and writes
the droop bench's table.

The model arms on the first stage-0 cycle after EN instead of the macro's
72, draws no idle supply current and models no leakage or noise.

The model's worst droop is compared with one transistor droop run at each
corner, at the locked step offset whose model droop differs least from its
two neighbours, because near a jump of the droop against the step offset a
threshold a fraction of a millivolt off moves the first firing by a slot.
The table gives the model bench's figures from the .ci/run on a clean
clone of commit a099f7b (transistor runs with detector_core extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Step offset
     - Model droop
     - Transistor droop
     - Error
     - Status
   * - tt
     - 125 ps
     - 63.09 mV
     - 63.77 mV
     - 0.68 mV
     - met
   * - ss_cold
     - 125 ps
     - 64.02 mV
     - 66.99 mV
     - 2.97 mV
     - met
   * - ss_hot
     - 312.5 ps
     - 66.43 mV
     - 68.42 mV
     - 1.99 mV
     - met
   * - ff_hot
     - 187.5 ps
     - 68.99 mV
     - 69.92 mV
     - 0.93 mV
     - met

At ss_cold the transistors' droop ratio jumps from 0.673 to 0.713 between
the offsets of 125 and 187.5 ps. The compared offset of 125 ps lies before
that jump, and there the model still fires comparator 2's slice 0.34 ns
before the transistors do (2.95 against 3.29 ns after the step), about
1 mV of effective threshold (design notes, sections 1.51 and 1.52). The
error is largest at ss_cold for that reason.

Over 64 step offsets across the 2 ns cycle and the corner's and crossed
supplies, the model's worst droop ratio in the same run (model_sweep) is
0.6606 at tt, 0.6886 at ss_cold, 0.7127 at ss_hot and 0.6635 at ff_hot.

The model's long records are given below, from ``make records`` on commit
b30edd7 (runs/model_records.txt), each at the corner's own supplies and a
step offset of 0. All are figures of the model. In the train, each step
comes 100 ns after the release of the one before, whose ring works against
it, so its ratio is not the specification's droop ratio.

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Ten steps, worst active droop of one step
     - 65.8 mV
     - 65.3 mV
     - 69.7 mV
     - 75.0 mV
   * - Ten steps, worst ratio of one step
     - 0.713
     - 0.695
     - 0.738
     - 0.693
   * - Release of 100 mA, overshoot active against passive
     - 68.4 / 104.1 mV
     - 72.2 / 99.5 mV
     - 70.7 / 99.5 mV
     - 70.0 / 109.4 mV
   * - Square wave at the package resonance, peak-to-peak active against passive
     - 140 / 638 mV
     - 226 / 582 mV
     - 270 / 581 mV
     - 126 / 707 mV
   * - Recovery after a step
     - 109 ns
     - 130 ns
     - 165 ns
     - 103 ns
