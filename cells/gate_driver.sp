* ---------------------------------------------------------------------------
* gate_driver.sp    slice gate driver with break-before-make
* ---------------------------------------------------------------------------

.subckt gate_driver VDDH VSS IN GN GP

* ---------------------------------------------------------------------------
* Switch gate path
* ---------------------------------------------------------------------------

* Two stages only, skewed for the rising edge, because every added stage or an
* interlock with GP here costs 50 ps or more at ss_hot. The GN fall (1.2 to
* 2.2 ns) is slow as a result.

* predriver
XPREDRIVER_N  GN_B    IN      VSS     VSS   sg13_hv_nmos  w=5u     l=0.6u  ng=1  as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u  ; pulls GN_B down fast, IN load under 30 fF
XPREDRIVER_P  GN_B    IN      VDDH    VDDH  sg13_hv_pmos  w=2u     l=0.5u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; small to spare IN load, sets GN fall

* output stage
XOUTPUT_P     GN      GN_B    VDDH    VDDH  sg13_hv_pmos  w=50u    l=0.5u  ng=8  as=11.38p  ad=9.5p    ps=66.14u  pd=53.04u  ; GN rise into 0.5 to 0.6 pF
XOUTPUT_N     GN      GN_B    VSS     VSS   sg13_hv_nmos  w=8u     l=0.6u  ng=1  as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u  ; small to unload GN_B

* ---------------------------------------------------------------------------
* Recharge gate path, GP = IN or GN
* ---------------------------------------------------------------------------

* On the way up GP is not interlocked. The recharge gate is a much lighter
* load than the switch gate, so GP passes 0.9 x VDDH before GN passes
* VDD + 0.5 V, where the switch still carries less than 10 uA.
* On the way down GP waits for GN_LOW, so the recharge PMOS cannot turn on
* while the switch conducts.

* input split
XSPLIT_N      IN_B    IN      VSS     VSS   sg13_hv_nmos  w=2u     l=0.6u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; GP leads GN on the rising edge
XSPLIT_P      IN_B    IN      VDDH    VDDH  sg13_hv_pmos  w=0.35u  l=0.5u  ng=1  as=0.119p  ad=0.119p  ps=1.38u   pd=1.38u   ; untimed, GP fall waits for GN_LOW

* switch gate sense
XSENSE_P      GN_LOW  GN      VDDH    VDDH  sg13_hv_pmos  w=1u     l=0.5u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; minimum, adds little to GN
XSENSE_N      GN_LOW  GN      VSS     VSS   sg13_hv_nmos  w=1u     l=0.6u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* GP = IN_B nand GN_LOW
XRECHARGE_P1  GP      IN_B    VDDH    VDDH  sg13_hv_pmos  w=12u    l=0.5u  ng=2  as=4.08p   ad=2.28p   ps=25.36u  pd=12.76u  ; GP rise into the 12u recharge PMOS gate
XRECHARGE_P2  GP      GN_LOW  VDDH    VDDH  sg13_hv_pmos  w=1u     l=0.5u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; holds GP high while GN is high
XRECHARGE_N1  GP      GN_LOW  STACK   VSS   sg13_hv_nmos  w=1u     l=0.6u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; GP fall is not timed
XRECHARGE_N2  STACK   IN_B    VSS     VSS   sg13_hv_nmos  w=1u     l=0.6u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

XWIRE1        GN_B    VSS  cparasitic  c=4f
XWIRE2        GN_LOW  VSS  cparasitic  c=2f
XWIRE3        IN_B    VSS  cparasitic  c=2f
XWIRE4        STACK   VSS  cparasitic  c=1f

.ends gate_driver
