* ---------------------------------------------------------------------------
* gate_driver.sp    slice gate driver with break-before-make
* ---------------------------------------------------------------------------

.subckt gate_driver VDDH VSS FIREB GN GP

* ---------------------------------------------------------------------------
* Switch gate
* ---------------------------------------------------------------------------

* FIREB comes straight from the level shifter, so this one stage carries the
* whole switch gate.
XOUTPUT_P     GN      FIREB   VDDH    VDDH  sg13_hv_pmos  w=50u    l=0.5u  ng=10  as=11p     ad=9.5p    ps=64.4u   pd=53.8u   ; GN rise into 0.5 to 0.6 pF, wider loads FIREB more than it gains
XOUTPUT_N     GN      FIREB   VSS     VSS   sg13_hv_nmos  w=16u    l=0.6u  ng=4   as=4.24p   ad=3.04p   ps=26.12u  pd=17.52u  ; GN below VDD within 1 ns of release

* ---------------------------------------------------------------------------
* Recharge gate, GP = FIREB nand GN_LOW
* ---------------------------------------------------------------------------

* GP rises from FIREB with a lighter load than GN, so it passes 0.9 x VDDH
* before GN passes VDD + 0.5 V. On the way down GP waits for GN_LOW, so the
* recharge PMOS cannot turn on while the switch conducts.

* switch gate sense
XSENSE_P      GN_LOW  GN      VDDH    VDDH  sg13_hv_pmos  w=1u     l=0.5u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; minimum, adds little to GN
XSENSE_N      GN_LOW  GN      VSS     VSS   sg13_hv_nmos  w=1u     l=0.6u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* nand
XRECHARGE_P1  GP      FIREB   VDDH    VDDH  sg13_hv_pmos  w=16u    l=0.5u  ng=4   as=4.24p   ad=3.04p   ps=26.12u  pd=17.52u  ; GP rise into the 12u recharge PMOS gate, leads GN at ff_hot
XRECHARGE_P2  GP      GN_LOW  VDDH    VDDH  sg13_hv_pmos  w=1u     l=0.5u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; holds GP high while GN is high
XRECHARGE_N1  GP      GN_LOW  STACK   VSS   sg13_hv_nmos  w=1u     l=0.6u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; GP fall is not timed
XRECHARGE_N2  STACK   FIREB   VSS     VSS   sg13_hv_nmos  w=1u     l=0.6u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

XWIRE1        FIREB   VSS  cparasitic  c=5f
XWIRE2        GN      VSS  cparasitic  c=10f
XWIRE3        GN_LOW  VSS  cparasitic  c=2f
XWIRE4        STACK   VSS  cparasitic  c=1f

.ends gate_driver
