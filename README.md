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
             VDD ──┬──────────────┬──────────────────────────┬──────────┐
                   │              │                          │          │
             ┌─────┴──────┐  FAST_UV, REF  ┌───────────────┐ FIRE0..3 ┌─┴──────────┐ GN, GP ┌─────────────┐
             │sense_divider├──────────────►│ detector_core ├─────────►│ gate_driver├───────►│ bank_slice  │ x4
             └─────┬──────┘               │ 4 comparators │  (VDDH)  │     x4     │        │ 30 pF, switch│
                   │ FAST_OV, REF         │ + trim + DCVS │          └────────────┘        └──────┬──────┘
                   ▼                      └───────▲───────┘                                       │
           ┌───────────────┐                      │ PH0..3, ARM, CLR                           VDDH, VSS
           │overshoot_clamp│◄─────────────────────┤
           │4 comparators  │               ┌──────┴──────┐
           │+ shunt NMOS   │               │  phase_gen  │◄── CLK (2 GHz), EN, TRIM_MODE
           └───────────────┘               └─────────────┘
```

## Results

RESULTS_TABLE

## Tools

The project needs these tools, which the `chip` machine image carries:
ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Tcl 8.6 with tcllib,
gnuplot (installed by `.ci/run`), and `signoff`, the sign-off command
installed on the machine. `signoff run` prints a verdict on its last line,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list in `signoff/pending`.

## Use

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make droop` | runs the droop bench at the typical corner (`OFFSET=` picks the step offset in ps), prints the ratio and writes `doc/droop_tt.png` |
| `make check` | runs the project tests (`tclsh tests/run.tcl`) and the whole sign-off (`signoff run signoff/cuadecap.toml`) |

`.ci/run` installs what the image lacks and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file; cuadecap.sp only connects blocks |
| benches/ | ngspice decks, one a bench, and their shared includes |
| scripts/ | Tcl measurement and plotting code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | project tests, their cases and the planted faults |
| doc/ | datasheet, design review, design notes and plots |
