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
signoff/cuadecap.toml`, run by .ci/run on a clean clone of commit 3f8ef9f.
The whole .ci/run took 26.9 minutes on 8 cores and 201 CPU minutes. Its
verdict was SIGNOFF OPEN, so the macro is not signed off. Every figure of a
transistor row comes from the schematic with estimated wire loads. The
drawn detector_core is not yet in these figures (section 8 of the
datasheet).

The main function is met at the typical corner (worst droop ratio 0.633)
and at ss_cold and ff_hot, and missed by 0.005 at ss_hot. The detection
chain, the trip point after trim, the untrimmed trip points, idle power,
leakage, start-up and the trim search logic are listed below with the block
budgets of the project's own rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst droop, active over passive, typical corner | at most 0.7 | 0.63285 |  | tt step_offset_ps=125 | 0.60931 | 0.63285 | met on the schematic |
| Worst droop, active over passive | at most 0.7 | 0.70465 |  | ss_hot step_offset_ps=312.5 | 0.60931 | 0.70465 | missed on the schematic |
| Peak overshoot after the step, active over passive | at most 1 | 0.1461 |  | ff_hot step_offset_ps=125 | 0 | 0.1461 | met on the schematic |
| Switches open and bank recharged after the step | at most 1000 | 163.79 | ns | ss_hot | 101.46 | 163.79 | met on the schematic |
| Undershoot trip point after trim, each comparator | at least -26, at most -14 | -24.271 | mV | ff_hot sample 6 | -24.271 | -16.253 | met on the schematic |
| Untrimmed trip point, comparator 0 | at least -40, at most 0 | -6.7463 | mV | tt, 3sigma of 20 samples | -32.059 | -6.7463 | met on the schematic (stretch) |
| Untrimmed trip point, comparator 1 | at least -40, at most 0 | -42.565 | mV | tt, 3sigma of 20 samples | -42.565 | 1.5971 | missed on the schematic (stretch) |
| Untrimmed trip point, comparator 2 | at least -40, at most 0 | -39.308 | mV | tt, 3sigma of 20 samples | -39.308 | -5.1468 | met on the schematic (stretch) |
| Untrimmed trip point, comparator 3 | at least -40, at most 0 | -34.71 | mV | tt, 3sigma of 20 samples | -34.71 | -7.7257 | met on the schematic (stretch) |
| Sampling edge to switch gate at half the high rail | at most 0.9 | 1.1524 | ns | ss_hot | 1.0119 | 1.1524 | missed on the schematic |
| VDD power when idle | at most 1.8 | 1.4208 | mW | tt | 1.4208 | 1.4208 | met on the schematic |
| High-rail leakage when idle | at most 2 | 1.0487 | uA | ff_hot | 1.0487 | 1.0487 | met on the schematic |
| Peak switch or clamp gate while disarmed and just after re-arming | at most 0.3 | 0.27506 | V | ss_cold vdd_first=1 | 0.028979 | 0.27506 | met on the schematic |
| EN rising to bank charged and detectors armed | at most 1 | 0.14513 | us | ss_hot vdd_first=0 | 0.14437 | 0.14513 | met on the schematic |
| Worst droop, model against transistors | at most 5 |  | mV |  |  |  | not measured |
| Trim search result against the best code | at most 1 | 1 | LSB | tt | 1 | 1 | met |
| Failed checks of the self-checking trim bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown trim outputs after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst slack of the routed trim logic, slow corner, 5% derate | at least 0 | 6.2642 | ns | tt | 6.2642 | 6.2642 | met |
| Worst slack of the routed trim logic, fast corner, 5% derate | at least 0 | 7.2386 | ns | tt | 7.2386 | 7.2386 | met |
| Routing and DRC violations of the trim logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Slice current at turn-on, Vgs = VDDH - VDD | at least 15, at most 25 | 15.287 | mA | ss_hot | 15.287 | 24.252 | met on the schematic |
| Slice recharge time constant | at most 60 | 39.828 | ns | ss_hot | 21.905 | 39.828 | met on the schematic |
| Comparator output at VDD/2 to HIGHB at VDDH/2, loaded by the gate driver | at most 250 | 306.01 | ps | ss_hot | 266.74 | 306.01 | missed on the schematic |
| HIGHB at VDDH/2 to the switch gate at VDDH/2, one slice | at most 200 | 199.01 | ps | ss_hot | 154.44 | 199.01 | met on the schematic |
| Comparator output at VDD/2 to HIGHB at VDDH/2, VDD at 1.00 V | at most 250 | 415.05 | ps | ss_hot | 405.26 | 415.05 | missed on the schematic (stretch) |
| HIGHB at VDDH/2 to the switch gate at VDDH/2, VDD at 1.00 V | at most 200 | 227.26 | ps | ss_hot | 192.63 | 227.26 | missed on the schematic (stretch) |
| Comparator output falling to the switch gate below VDD | at most 1000 | 747.76 | ps | ss_hot | 666.61 | 747.76 | met on the schematic |
| Comparator output falling to the switch gate below VDD, VDD at 1.00 V | at most 1000 | 771.87 | ps | ff_hot | 668.49 | 771.87 | met on the schematic |
| Recharge gate at 0.9 x VDDH ahead of the switch gate at VDD + 0.5 V | at least 0 | 10.259 | ps | tt | 10.259 | 39.221 | met on the schematic |
| Recharge gate at 0.9 x VDDH ahead of the switch gate at VDD + 0.5 V, VDD at 1.00 V | at least 0 | 9.6839 | ps | ff_hot | 9.6839 | 42.576 | met on the schematic |
| Switch gate below VDD + 0.5 V ahead of the recharge gate below 0.9 x VDDH | at least 0 | 205.36 | ps | tt | 205.36 | 346.19 | met on the schematic |
| Switch gate below VDD + 0.5 V ahead of the recharge gate below 0.9 x VDDH, VDD at 1.00 V | at least 0 | 192.57 | ps | tt | 192.57 | 330.77 | met on the schematic |
| Shifter load on each comparator output | at most 20 | 19.914 | fF | ff_hot | 17.949 | 19.914 | met on the schematic |
| High-rail leakage of four idle shifters and drivers | at most 0.8 | 0.38016 | uA | ff_hot | 0.38016 | 0.38016 | met on the schematic |
| Highest voltage on the thin-oxide pull-downs under the cascodes | at most 1.3 | 1.1918 | V | ff_hot | 1.0285 | 1.1918 | met on the schematic |
| High-rail current of the shared cascode gate bias | at most 0.8 | 0.52147 | uA | ff_hot | 0.18146 | 0.52147 | met on the schematic |
| Cascode gate bias droop while two shifters decide at once | at most 50 | 32.691 | mV | ff_hot | 15.959 | 32.691 | met on the schematic |
| Peak switch gate with VDD absent during a 1 ns or 100 ns VDDH ramp, or disarmed | at most 0.3 | 0.078794 | V | ss_hot | 0.071294 | 0.078794 | met on the schematic |
| Divider current from VDD | at most 100 | 68.204 | uA | ff_hot | 51.559 | 68.204 | met on the schematic |
| FAST_UV over REF at a settled rail, as a share of the rail | at least 1.6, at most 1.75 | 1.6917 | % | ff_hot | 1.6736 | 1.6917 | met on the schematic |
| REF over FAST_OV at a settled rail, as a share of the rail | at least 2.4, at most 2.6 | 2.4866 | % | ff_hot | 2.4866 | 2.5052 | met on the schematic |
| Reference filter time constant | at least 50, at most 120 | 110.08 | ns | ss_cold | 65.383 | 110.08 | met on the schematic |
| Comparator sampling edge to OUT at half the rail, 6 mV past the trip point | at most 250 | 645.08 | ps | ss_hot | 563.82 | 645.08 | missed on the schematic |
| Comparator decision as above with the rail at 1.00 V | at most 1000 | 890.54 | ps | ss_hot | 882.61 | 890.54 | met on the schematic |
| Comparator trip point while toggling, less the trip point from rest, referred to the rail | at least -1, at most 1 | -1.2351 | mV | ss_cold | -1.2351 | 0.25807 | missed on the schematic |
| Comparator preamplifier output time constant | at most 200 | 80.641 | ps | ss_hot | 80.641 | 80.641 | met on the schematic |
| Comparator trim step referred to the rail, positive when a higher code trips deeper | at least 1.6, at most 2.4 | 2.1011 | mV | tt | 2.1011 | 2.1011 | met on the schematic |
| Comparator trip point at code 8 without mismatch, at the inputs | at least -1.2, at most 1.2 | 0.63425 | mV | ss_cold | 0.33755 | 0.63425 | met on the schematic |
| Comparator trip point at code 8 with mismatch, at the inputs | at most 1.6 | 3.367 | mV | tt, sigma of 20 samples | 3.367 | 3.367 | missed on the schematic |
| Comparator VDD power at 500 MHz with the decision steady | at most 65 | 97.508 | uW | tt | 97.508 | 97.508 | missed on the schematic |
| Largest excursion of phases, OV and switch gates outside their rails | at most 0.3 | 0.057561 | V | ff_hot step_offset_ps=62.5 | 0.040001 | 0.057561 | met on the schematic |
| Slices that fire after the load step | at least 4 | 4 |  | tt step_offset_ps=0 | 4 | 4 | met on the schematic |
| CLK stopping to ARM low | at most 10 | 4.2914 | ns | ss_hot vdd_first=1 | 2.1314 | 4.2914 | met on the schematic |
| Shortest phase period at 1.00 V, 2 GHz CLK of 45% and 55% duty | at least 1.95 | 2 | ns | tt duty=0.45 | 2 | 2 | met on the schematic |
| Longest phase period at 1.00 V; a lost CLK edge adds 0.5 ns | at most 2.05 | 2.0001 | ns | ss_cold duty=0.55 | 2 | 2.0001 | met on the schematic |
| Shortest low time of any phase at 1.00 V, the comparator reset | at least 0.8 | 0.80698 | ns | ss_cold duty=0.45 | 0.80698 | 0.95957 | met on the schematic |
| Least spacing between successive rising phase edges at 1.00 V | at least 0.45 | 0.47555 | ns | ss_cold duty=0.45 | 0.47555 | 0.49197 | met on the schematic |
| Greatest spacing between successive rising phase edges at 1.00 V | at most 0.55 | 0.52679 | ns | ss_cold duty=0.45 | 0.51472 | 0.52679 | met on the schematic |
| Rising phase edges out of the order PH0, PH1, PH2, PH3 | at most 0 | 0 |  | tt duty=0.45 | 0 | 0 | met on the schematic |
| ARM falling edges while CLK runs at 1.00 V | at most 0 | 0 |  | tt duty=0.45 | 0 | 0 | met on the schematic |
| CLK stopping high (45% run) or low (55% run) to ARM low, 1.00 V | at most 10 | 6.2295 | ns | ss_hot duty=0.45 | 3.4281 | 6.2295 | met on the schematic |
| Phase generator power from VDD at 1.2 V, 2 GHz CLK | at most 0.5 | 0.69097 | mW | tt cycles=10 rail=1.2 | 0.69097 | 0.69097 | missed on the schematic |

Rows that are missed or not measured stand in signoff/pending with their
reasons, and so do the parts not built yet: the real-number model and its
fault, and the drawn core's own row. Stretch rows are printed and gate
nothing.

The droop bench at tt with the step at the start of a sampling slot
(`make droop` in the same .ci/run, droop ratio 0.625). The four slices fire
0.5 ns apart, discharge into VDD, and recharge once the rail has recovered.

![droop at tt](doc/droop_tt.png)

## Tools

The project needs these tools, which the `chip` machine image carries:
ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Tcl 8.6 with tcllib,
gnuplot (installed from Debian's packages by `make droop` where it is
missing), and `signoff`, the sign-off command
installed on the machine. `signoff run` prints a verdict on its last line,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list in `signoff/pending`.

## Use

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make droop` | installs gnuplot where it is missing, runs the droop bench at the typical corner (`OFFSET=` picks the step offset in ps), prints the ratio and the slices' firing times and writes `doc/droop_tt.png` |
| `make check` | runs the project tests (`tclsh tests/run.tcl`), draws and extracts detector_core, and runs the whole sign-off of both configurations (`signoff run signoff/detector_core.toml`, then `signoff run signoff/cuadecap.toml`) |

`.ci/run` installs what the image lacks and calls `make droop` and
`make check`. `make sweep` runs the droop bench at the crossed supplies and
each block's shortest bench at four crossed corners, outside the sign-off,
and appends what they print to runs/crossed_supplies.txt and
runs/crossed_corners.txt. `make layout` draws detector_core from the kit's
PCells into build/layout, and `make picture` renders it as
doc/detector_core_layout.png. `make extraction` extracts it with
`signoff extract` and merges the fingers that Magic gives one by one back
into the schematic's devices (scripts/merge_fingers.tcl), which is the
netlist that the macro's benches simulate. signoff/detector_core.toml
checks the drawn core's DRC, LVS and extraction and holds its own row,
core_delay, on Magic's netlist. `make flow` places and routes trim_search with the
stock OpenROAD flow in build/trim_flow and prints its slack at both corners
and its violations.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file; cuadecap.sp only connects blocks |
| benches/ | ngspice decks, one a bench, and their shared includes |
| rtl/ | trim_search, the tester's trim search in SystemVerilog |
| tb/ | its testbenches and the behavioural model of the comparators |
| flow/ | its OpenROAD configuration, constraints and run script |
| scripts/ | Tcl measurement and plotting code |
| layout/ | KLayout scripts that draw detector_core from the kit's PCells and picture it |
| runs/ | figures of the sweeps outside the sign-off, written by scripts/sweep.tcl |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | project tests, their cases and the planted faults |
| doc/ | datasheet, design review, design notes and plots |
