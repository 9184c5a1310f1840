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

The figures below come from one `signoff run signoff/cuadecap.toml` on a
clean clone of commit 3dec095 (54 minutes on 8 cores), all from the
schematic with estimated wire loads. Nothing is drawn yet. The verdict of
that run was SIGNOFF FAIL, because the rows that it missed were not yet on
the pending list. They are now, with their figures, so the run gives
SIGNOFF OPEN, and the macro is not signed off. The bypass switch of the
divider was widened after that run (section 1.17 of the design notes), and
the startup figure at ss_cold below was measured again afterwards.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst droop, active over passive, typical corner | at most 0.7 | 0.69938 |  | tt step_offset_ps=187.5 | 0.64641 | 0.69938 | met on the schematic |
| Worst droop, active over passive | at most 0.7 | 0.7951 |  | ss_hot step_offset_ps=250 | 0.64285 | 0.7951 | missed on the schematic |
| Peak overshoot after the step, active over passive | at most 1 | 0.37594 |  | ss_hot step_offset_ps=250 | 0 | 0.37594 | met on the schematic |
| Switches open and bank recharged after the step | at most 1000 | 168.86 | ns | ss_hot | 105.79 | 168.86 | met on the schematic |
| Undershoot trip point after trim, each comparator | at least -26, at most -14 | -28.69 | mV | ff_hot sample 5 | -28.69 | -27.14 | missed on the schematic |
| Untrimmed trip point, comparator 0 | at least -40, at most 0 |  | mV |  |  |  | not measured (stretch) |
| Untrimmed trip point, comparator 1 | at least -40, at most 0 |  | mV |  |  |  | not measured (stretch) |
| Untrimmed trip point, comparator 2 | at least -40, at most 0 |  | mV |  |  |  | not measured (stretch) |
| Untrimmed trip point, comparator 3 | at least -40, at most 0 |  | mV |  |  |  | not measured (stretch) |
| Sampling edge to switch gate at half the high rail | at most 0.9 | 1.6023 | ns | ss_hot | 1.3934 | 1.6023 | missed on the schematic |
| VDD power when idle | at most 1.8 | 0.88042 | mW | tt | 0.88042 | 0.88042 | met on the schematic |
| High-rail leakage when idle | at most 2 | 0.74023 | uA | ff_hot | 0.74023 | 0.74023 | met on the schematic |
| Peak switch or clamp gate while disarmed and just after re-arming | at most 0.3 | 1.1554 | V | ss_cold vdd_first=1 | 0.028741 | 1.1554 | missed on the schematic |
| EN rising to bank charged and detectors armed | at most 1 | 0.14497 | us | ss_hot vdd_first=0 | 0.14429 | 0.14497 | met on the schematic |
| Worst droop, model against transistors | at most 5 |  | mV |  |  |  | not measured |
| Trim search result against the best code | at most 1 |  | LSB |  |  |  | not measured |
| Failed checks of the self-checking trim bench | at most 0 |  |  |  |  |  | not measured |
| Unknown trim outputs after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst slack of the routed trim logic, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst slack of the routed trim logic, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the trim logic | at most 0 |  |  |  |  |  | not measured |
| Slice current at turn-on, Vgs = VDDH - VDD | at least 15, at most 25 | 15.286 | mA | ss_hot | 15.286 | 24.256 | met on the schematic |
| Slice recharge time constant | at most 60 | 39.848 | ns | ss_hot | 21.901 | 39.848 | met on the schematic |
| Divider current from VDD | at most 100 | 68.202 | uA | ff_hot | 51.557 | 68.202 | met on the schematic |
| FAST_UV over REF at a settled rail, as a share of the rail | at least 1.6, at most 1.75 | 1.6953 | % | ff_hot | 1.6777 | 1.6953 | met on the schematic |
| REF over FAST_OV at a settled rail, as a share of the rail | at least 2.4, at most 2.6 | 2.4829 | % | ff_hot | 2.4829 | 2.501 | met on the schematic |
| Reference filter time constant | at least 50, at most 120 | 110.18 | ns | ss_cold | 65.456 | 110.18 | met on the schematic |

After the bypass gate was widened, `signoff sim signoff/cuadecap.toml
startup --corner ss_cold` gave a peak gate of 0.282 V (VDD first) and
0.043 V (VDDH first), with the clamp gate at 0.025 V, so startup_quiet is
met and is not on the pending list. The droop bench at tt with the step at
187.5 ps gave 0.6994 again after that change.

The droop bench at tt, with the step at 187.5 ps, the worst offset:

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
| `make check` | runs the project tests (`tclsh tests/run.tcl`) and the whole sign-off (`signoff run signoff/cuadecap.toml`) |

`.ci/run` installs what the image lacks and calls `make droop` and
`make check`. `make sweep` runs the droop bench at the crossed supplies and
appends what it prints to runs/crossed_supplies.txt.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file; cuadecap.sp only connects blocks |
| benches/ | ngspice decks, one a bench, and their shared includes |
| scripts/ | Tcl measurement and plotting code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | project tests, their cases and the planted faults |
| doc/ | datasheet, design review, design notes and plots |
