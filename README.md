# cuadecap

cuadecap is an active decoupling hard macro for the 1.2 V core rail of an
application processor on IHP SG13G2. A 120 pF MIM bank, split into four
30 pF slices, is held at the 3.0 to 3.3 V high rail. When the core rail
droops 20 mV below its settled level, thick-oxide switches place the slices
across VDD and VSS, so that equal charge flows into VDD and out of VSS while
the package inductance takes up the load step. The macro must cut the first
droop of a 100 mA load step to at most 70% of that of passive MIM of the same
footprint, at every corner from -40 to 125 C.

## Block diagram

```
                    VDD, VSS (core rail)                          VDDH
                        |                                           |
  +---------------+  FAST_UV, REF   +-----------------+  FIREB0..3  +-------------+  GN, GP  +------------+
  | sense_divider |---------------->| detector_core   |------------>| gate_driver |-------->| bank_slice |
  | taps, filter, |                 | 4 comparators,  |   (VDDH)    |     x4      |         | 30 pF, x4  |
  | trim switch   |--+              | trim, DCVS with |             +-------------+         +------------+
  +---------------+  | FAST_OV, REF | ARM, cascode    |
                     |              | bias            |
                     |              +-----------------+
                     v                  ^  UV0..3 out
  +-----------------+                   |  PH0..3, ARM, CLR
  | overshoot_clamp |           +-------------+
  | 4 comparators,  |<----------|  phase_gen  |<--- CLK (2 GHz), EN, TRIM_MODE
  | shunt NMOS      |---> OV    +-------------+
  +-----------------+
```

The blocks are hand-written SPICE subcircuits in cells/, one a file, and
cells/cuadecap.sp only connects them. Each comparator has a cascoded
preamplifier, a double-tail latch with its trim and an output latch. Each
level shifter holds the ARM device in its pull-down stack, and its decision
node FIREB drives the gate driver's single output stage. The datasheet is
doc/datasheet.rst, the design notes are doc/design_notes.rst and the review
table is doc/design_review.rst.

## Results

The table below is spec/table.md of a whole `signoff run
signoff/cuadecap.toml`, run by .ci/run on a clean clone of commit a099f7b.
That .ci/run ended with SIGNOFF OPEN: every failing row is on the pending
list and the four planted faults were caught. It took 35.1 minutes on 8
cores and 226 CPU minutes (user time, /usr/bin/time). The block benches
that are unchanged since the run on which the architecture's CPU budgets
were measured took 1.13 times as long in it, which puts the whole run at
about 200 of those minutes (design notes, section 1.54). The whole-macro
rows (droop, recovery, trip point, untrimmed trip points, latency, idle,
start-up and the transistor side of the model's agreement) are simulated
with detector_core extracted from its layout and the other blocks as
schematics with estimated wire loads. The sign-off labels them "on the
schematic", because not every block is extracted. The block benches (slice,
divider, chain, comparator, phases) simulate schematics. The model rows are
figures of the real-number model against those simulations.

The main function is met at tt (worst droop ratio 0.6363 at 250 ps) and
ff_hot (0.6422 at 250 ps) and missed at ss_cold (0.7135 at 187.5 ps) and
ss_hot (0.7283 at 375 ps), where the detection chain decides too slowly.
The model agrees with the transistors within 5 mV at every corner: tt
0.68 mV, ss_cold 2.97 mV, ss_hot 1.99 mV and ff_hot 0.93 mV.

The trip point after trim is met at every corner on the six mismatch
samples, each die trimmed at 27 C through the 100 Mohm meter that the
datasheet's trim procedure names (limit -26 to -14 mV for the trip points,
19.5 to 20.5 mV for the trim condition):

| Corner | Trip points, mV, deepest to shallowest | Trim condition, mV |
|---|---|---|
| tt | -21.872 (sample 1) to -18.740 (sample 3) | 19.742 to 19.745 |
| ss_cold | -21.645 (sample 2) to -17.884 (sample 2) | 19.698 to 19.702 |
| ss_hot | -21.101 (sample 3) to -14.549 (sample 2) | 19.698 to 19.702 |
| ff_hot | -24.891 (sample 6) to -18.787 (sample 4) | 19.776 to 19.779 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst droop, active over passive, typical corner | at most 0.7 | 0.63629 |  | tt step_offset_ps=250 | 0.60376 | 0.63629 | met on the schematic |
| Worst droop, active over passive | at most 0.7 | 0.7283 |  | ss_hot step_offset_ps=375 | 0.60376 | 0.7283 | missed on the schematic |
| Peak overshoot after the step, active over passive | at most 1 | 0.13979 |  | ff_hot step_offset_ps=250 | 0 | 0.13979 | met on the schematic |
| Switches open and bank recharged after the step | at most 1000 | 164.28 | ns | ss_hot | 101.42 | 164.28 | met on the schematic |
| Undershoot trip point after trim, each comparator | at least -26, at most -14 | -14.549 | mV | ss_hot sample 2 | -24.891 | -14.549 | met on the schematic |
| Untrimmed trip point, comparator 0 | at least -40, at most 0 | -37.411 | mV | tt, 3sigma of 20 samples | -37.411 | -2.5958 | met on the schematic (stretch) |
| Untrimmed trip point, comparator 1 | at least -40, at most 0 | -7.6114 | mV | tt, 3sigma of 20 samples | -29.768 | -7.6114 | met on the schematic (stretch) |
| Untrimmed trip point, comparator 2 | at least -40, at most 0 | -4.5474 | mV | tt, 3sigma of 20 samples | -32.832 | -4.5474 | met on the schematic (stretch) |
| Untrimmed trip point, comparator 3 | at least -40, at most 0 | -34.086 | mV | tt, 3sigma of 20 samples | -34.086 | -8.0096 | met on the schematic (stretch) |
| Sampling edge to switch gate at half the high rail | at most 0.9 | 1.4135 | ns | ss_hot | 1.332 | 1.4135 | missed on the schematic |
| VDD power when idle | at most 1.8 | 1.6128 | mW | tt | 1.6128 | 1.6128 | met on the schematic |
| High-rail leakage when idle | at most 2 | 1.0177 | uA | ff_hot | 1.0177 | 1.0177 | met on the schematic |
| Peak switch or clamp gate while disarmed and just after re-arming | at most 0.3 | 0.27493 | V | ss_cold vdd_first=1 | 0.029732 | 0.27493 | met on the schematic |
| EN rising to bank charged and detectors armed | at most 1 | 0.14561 | us | ss_hot vdd_first=0 | 0.14423 | 0.14561 | met on the schematic |
| Worst droop, model against transistors | at most 5 | 2.968 | mV | ss_cold | 0.681 | 2.968 | met on the schematic |
| Trim search result against the best code | at most 1 | 1 | LSB | tt | 1 | 1 | met |
| Failed checks of the self-checking trim bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown trim outputs after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst slack of the routed trim logic, slow corner, 5% derate | at least 0 | 6.2642 | ns | tt | 6.2642 | 6.2642 | met |
| Worst slack of the routed trim logic, fast corner, 5% derate | at least 0 | 7.2386 | ns | tt | 7.2386 | 7.2386 | met |
| Routing and DRC violations of the trim logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Slice current at turn-on, Vgs = VDDH - VDD | at least 15, at most 25 | 15.287 | mA | ss_hot | 15.287 | 24.252 | met on the schematic |
| Slice recharge time constant | at most 60 | 39.828 | ns | ss_hot | 21.905 | 39.828 | met on the schematic |
| Comparator output at VDD/2 to HIGHB at VDDH/2, loaded by the gate driver | at most 250 | 305.94 | ps | ss_hot | 266.56 | 305.94 | missed on the schematic |
| HIGHB at VDDH/2 to the switch gate at VDDH/2, one slice | at most 200 | 198.98 | ps | ss_hot | 154.67 | 198.98 | met on the schematic |
| Comparator output at VDD/2 to HIGHB at VDDH/2, VDD at 1.00 V | at most 250 | 414.86 | ps | ss_hot | 404.63 | 414.86 | missed on the schematic (stretch) |
| HIGHB at VDDH/2 to the switch gate at VDDH/2, VDD at 1.00 V | at most 200 | 227.17 | ps | ss_hot | 192.79 | 227.17 | missed on the schematic (stretch) |
| Comparator output falling to the switch gate below VDD | at most 1000 | 748.21 | ps | ss_hot | 666.87 | 748.21 | met on the schematic |
| Comparator output falling to the switch gate below VDD, VDD at 1.00 V | at most 1000 | 772.32 | ps | ff_hot | 682.03 | 772.32 | met on the schematic |
| Recharge gate at 0.9 x VDDH ahead of the switch gate at VDD + 0.5 V | at least 0 | 10.172 | ps | tt | 10.172 | 39.437 | met on the schematic |
| Recharge gate at 0.9 x VDDH ahead of the switch gate at VDD + 0.5 V, VDD at 1.00 V | at least 0 | 10.008 | ps | ff_hot | 10.008 | 42.332 | met on the schematic |
| Switch gate below VDD + 0.5 V ahead of the recharge gate below 0.9 x VDDH | at least 0 | 205.46 | ps | tt | 205.46 | 346.57 | met on the schematic |
| Switch gate below VDD + 0.5 V ahead of the recharge gate below 0.9 x VDDH, VDD at 1.00 V | at least 0 | 192.69 | ps | tt | 192.69 | 330.93 | met on the schematic |
| Shifter load on each comparator output | at most 20 | 19.9 | fF | ff_hot | 17.996 | 19.9 | met on the schematic |
| High-rail leakage of four idle shifters and drivers | at most 0.8 | 0.37974 | uA | ff_hot | 0.37974 | 0.37974 | met on the schematic |
| Highest voltage on the thin-oxide pull-downs under the cascodes | at most 1.3 | 1.1916 | V | ff_hot | 1.0274 | 1.1916 | met on the schematic |
| High-rail current of the shared cascode gate bias | at most 0.8 | 0.52145 | uA | ff_hot | 0.18148 | 0.52145 | met on the schematic |
| Cascode gate bias droop while two shifters decide at once | at most 50 | 32.638 | mV | ff_hot | 16.917 | 32.638 | met on the schematic |
| Peak switch gate with VDD absent during a 1 ns or 100 ns VDDH ramp, or disarmed | at most 0.3 | 0.078794 | V | ss_hot | 0.071294 | 0.078794 | met on the schematic |
| Divider current from VDD | at most 100 | 68.204 | uA | ff_hot | 51.559 | 68.204 | met on the schematic |
| FAST_UV over REF at a settled rail, as a share of the rail | at least 1.6, at most 1.75 | 1.6917 | % | ff_hot | 1.6736 | 1.6917 | met on the schematic |
| REF over FAST_OV at a settled rail, as a share of the rail | at least 2.4, at most 2.6 | 2.4866 | % | ff_hot | 2.4866 | 2.5052 | met on the schematic |
| Reference filter time constant | at least 50, at most 120 | 110.08 | ns | ss_cold | 65.383 | 110.08 | met on the schematic |
| Comparator sampling edge to OUT at half the rail, 6 mV past the trip point | at most 250 | 708.95 | ps | ss_hot | 585.85 | 708.95 | missed on the schematic |
| Comparator decision as above with the rail at 1.00 V | at most 1000 | 952.12 | ps | ss_hot | 854.41 | 952.12 | met on the schematic |
| Comparator trip point while toggling, less the trip point from rest, referred to the rail | at least -1, at most 1 | -1.3898 | mV | ss_cold | -1.3898 | 0.10354 | missed on the schematic |
| Rail of trim step 2 below the settled rail read in step 1, through the least meter that the trim procedure allows | at least 19.5, at most 20.5 | 19.698 | mV | ss_cold sample 5 | 19.698 | 19.779 | met on the schematic |
| Trip point after flagging less the trip point from rest, worst trimmed comparator, referred to the rail | at least -1, at most 1 | 0.835 | mV | tt sample 1 | 0.499 | 0.835 | met on the schematic |
| Comparator preamplifier output time constant | at most 200 | 80.6 | ps | ss_hot | 80.6 | 80.6 | met on the schematic |
| Comparator trim step referred to the rail, positive when a higher code trips deeper | at least 1.6, at most 2.4 | 2.0907 | mV | tt | 2.0907 | 2.0907 | met on the schematic |
| Comparator trip point at code 8 without mismatch, at the inputs | at least -1.2, at most 1.2 | 0.7667 | mV | ff_hot | 0.33835 | 0.7667 | met on the schematic |
| Comparator trip point at code 8 with mismatch, at the inputs | at most 1.6 | 3.2372 | mV | tt, sigma of 20 samples | 3.2372 | 3.2372 | missed on the schematic |
| Comparator VDD power at 500 MHz with the decision steady | at most 65 | 115.14 | uW | tt | 115.14 | 115.14 | missed on the schematic |
| Worst droop ratio of the model over step offsets and crossed supplies | at most 0.7 | 0.7127 |  | ss_hot | 0.6606 | 0.7127 | missed on the schematic |
| Worst droop ratio of the model over step offsets and crossed supplies, typical corner | at most 0.7 | 0.6606 |  | tt | 0.6606 | 0.6606 | met on the schematic |
| Largest excursion of phases, OV and switch gates outside their rails | at most 0.3 | 0.051803 | V | ff_hot step_offset_ps=0 | 0.037436 | 0.051803 | met on the schematic |
| Slices that fire after the load step | at least 4 | 4 |  | tt step_offset_ps=0 | 4 | 4 | met on the schematic |
| CLK stopping to ARM low | at most 10 | 4.617 | ns | ss_hot vdd_first=0 | 2.4099 | 4.617 | met on the schematic |
| Shortest phase period at 1.00 V, 2 GHz CLK of 45% and 55% duty | at least 1.95 | 2 | ns | tt duty=0.45 | 2 | 2 | met on the schematic |
| Longest phase period at 1.00 V; a lost CLK edge adds 0.5 ns | at most 2.05 | 2.0001 | ns | ss_cold duty=0.55 | 2 | 2.0001 | met on the schematic |
| Shortest low time of any phase at 1.00 V, the comparator reset | at least 0.8 | 0.80698 | ns | ss_cold duty=0.45 | 0.80698 | 0.95957 | met on the schematic |
| Least spacing between successive rising phase edges at 1.00 V | at least 0.45 | 0.47555 | ns | ss_cold duty=0.45 | 0.47555 | 0.49197 | met on the schematic |
| Greatest spacing between successive rising phase edges at 1.00 V | at most 0.55 | 0.52679 | ns | ss_cold duty=0.45 | 0.51472 | 0.52679 | met on the schematic |
| Rising phase edges out of the order PH0, PH1, PH2, PH3 | at most 0 | 0 |  | tt duty=0.45 | 0 | 0 | met on the schematic |
| ARM falling edges while CLK runs at 1.00 V | at most 0 | 0 |  | tt duty=0.45 | 0 | 0 | met on the schematic |
| CLK stopping high (45% run) or low (55% run) to ARM low, 1.00 V | at most 10 | 6.2295 | ns | ss_hot duty=0.45 | 3.4281 | 6.2295 | met on the schematic |
| Phase generator power from VDD at 1.2 V, 2 GHz CLK | at most 0.5 | 0.69097 | mW | tt cycles=10 rail=1.2 | 0.69097 | 0.69097 | missed on the schematic |

The drawn core's own row, from signoff/detector_core.toml in the same run
on Magic's extraction:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sampling edge to FIREB at VDDH/2, 10 mV of rail past the trip point, gate driver and slice as load | at most 700 | 1178.8 | ps | ss_hot | 1132.7 | 1178.8 | missed |

Rows that are missed stand in signoff/pending with their reasons, and so
do figures and findings outside the rows. Stretch rows are printed and
gate nothing. Of the planted faults, the slice resistor, the divider step,
the trim search's neighbour and the layout's stacked via were caught in
that run.

The droop bench at tt with the step at the start of a sampling slot
(`make droop` in the same .ci/run, droop ratio 0.604). The four slices fire
0.5 ns apart, discharge into VDD, and recharge once the rail has recovered.

![droop at tt](doc/droop_tt.png)

## Real-number model

model/cuadecap_model.sv is a real-number SystemVerilog model of the macro,
with the macro's ports and real-valued rails (VDD, VSS and VDDH in, the
currents drawn from VDD and VDDH out), and model/cuadecap_bench.sv holds the
specification's bench around it. `make model` builds the bench with
Verilator (build/model/Vcuadecap_bench) and Icarus
(build/model/cuadecap_bench.vvp), for example:

```
build/model/Vcuadecap_bench +cuadecap_params=FILE +table=droop.dat \
    +scenario=step +step_offset_ps=250 +vdd=1.14 +vddh=3.0
tclsh scripts/droop.tcl droop.dat
```

Its parameters come from block simulations at a corner, never from typed
constants: the sign-off's command benches `model` and `model_sweep`
(scripts/model_bench.tcl) characterise every block at the corner they run
at and write them to parameters.txt in their run folder. The datasheet,
section 9, lists them with their sources. `make records` runs model_sweep
at each corner and then the model's long records (ten steps, a release, a
train at the package resonance and 2 us of recovery) into
runs/model_records.txt.

## Tools

The project needs these tools, which the `chip` machine image carries:
ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Tcl 8.6 with tcllib,
KLayout's Python module (in `PYTHON_EXE`) for the drawn core, Icarus
Verilog and OpenROAD with its flow for the trim logic, Verilator (and
Icarus) for the real-number model, gnuplot
(installed from Debian's packages by `make droop` where it is missing), and
`signoff`, the sign-off command
installed on the machine. `signoff run` prints a verdict on its last line,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list in `signoff/pending`.

## Use

Two commands do all the set-up and checking, and a third runs the trim logic
against the transistors:

| Command | What it does |
|---|---|
| `make droop` | installs gnuplot where it is missing, runs the droop bench at the typical corner (`OFFSET=` picks the step offset in ps), prints the ratio and the slices' firing times and writes `doc/droop_tt.png` |
| `make cosim` | runs trim_search (4 settling cycles a step) in Icarus through ngspice's d_cosim against sense_divider and the extracted detector_core, at tt on the trim bench's first mismatch sample, then the trip run with its codes, and appends codes, trip points and CPU time to runs/cosim.txt (about 21 CPU minutes, outside CI) |
| `make check` | runs the project tests (`tclsh tests/run.tcl`), draws and extracts detector_core, and runs the whole sign-off of both configurations (`signoff run signoff/detector_core.toml`, then `signoff run signoff/cuadecap.toml`) |

`.ci/run` installs what the image lacks and calls `make droop` and
`make check`. `make model` builds the real-number model, which the tests and
the model benches use. `make sweep` runs the droop bench at the crossed supplies and
each block's shortest bench at four crossed corners, outside the sign-off,
and appends what they print to runs/crossed_supplies.txt and
runs/crossed_corners.txt. It then runs model_sweep at each of the four
locked corners, two at a time, and the real-number model's step train, load
release, resonance and recovery runs at that corner's supplies with the
parameters that model_sweep wrote, and appends their figures to
runs/model_records.txt (scripts/model_records.tcl measures them).
`make records` runs that model part alone. `make layout` draws detector_core from the kit's
PCells into build/layout, and `make picture` renders it as
doc/detector_core_layout.png. `make extraction` extracts it with
`signoff extract` and merges the fingers that Magic gives one by one back
into the schematic's devices (scripts/merge_fingers.tcl), which is the
netlist that the macro's benches simulate. signoff/detector_core.toml
checks the drawn core's DRC, LVS and extraction and holds its own row,
core_delay, on Magic's netlist. `make flow` places and routes trim_search with the
stock OpenROAD flow in build/trim_flow and prints its slack at both corners
and its violations. `make plots` draws doc/droop_corners.png and
doc/trip_points.png from the results of a whole sign-off run of
signoff/cuadecap.toml (build/signoff/cuadecap/spec, or another folder given
as `SPEC=`), and prints the macro's area estimate of scripts/area.tcl into
build/area.txt.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file; cuadecap.sp only connects blocks |
| benches/ | ngspice decks, one a bench, and their shared includes |
| rtl/ | trim_search, the tester's trim search in SystemVerilog |
| model/ | the real-number SystemVerilog model of the macro and of the specification's bench |
| tb/ | its testbenches, the behavioural model of the comparators and the tester wrapper for the cosim |
| flow/ | its OpenROAD configuration, constraints and run script |
| scripts/ | Tcl measurement, plotting and netlist code, and the model benches' block characterisation |
| layout/ | KLayout scripts that draw detector_core from the kit's PCells and picture it |
| runs/ | figures of the runs outside the sign-off, written by scripts/sweep.tcl and scripts/cosim.tcl |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | project tests, their cases and the planted faults |
| doc/ | datasheet, design review, design notes and plots |
