* ---------------------------------------------------------------------------
* level_shifter.sp    cascoded DCVS shifter from VDD to VDDH
* ---------------------------------------------------------------------------

.subckt level_shifter VDD VSS VDDH IN INB OUT OUTB

* ---------------------------------------------------------------------------
* Cascoded pull-downs
* ---------------------------------------------------------------------------

XPDB     LOWB   IN     VSS    VSS  sg13_lv_nmos  w=10u    l=0.13u  ng=4  as=2.65p    ad=1.9p     ps=17.12u  pd=11.52u  $ thin oxide, full core-rail gate drive
XPD      LOW    INB    VSS    VSS  sg13_lv_nmos  w=10u    l=0.13u  ng=4  as=2.65p    ad=1.9p     ps=17.12u  pd=11.52u  $ thin oxide, full core-rail gate drive
XCASB    HIGHB  VDD    LOWB   VSS  sg13_hv_nmos  w=30u    l=0.6u   ng=15 as=6p       ad=6p       ps=38u     pd=38u  $ only 1.1 V of gate drive at ss, wide for speed
XCAS     HIGH   VDD    LOW    VSS  sg13_hv_nmos  w=30u    l=0.6u   ng=15 as=6p       ad=6p       ps=38u     pd=38u  $ only 1.1 V of gate drive at ss, wide for speed

* ---------------------------------------------------------------------------
* Cross-coupled loads
* ---------------------------------------------------------------------------

XPUB     HIGHB  HIGH   VDDH   VDDH sg13_hv_pmos  w=1.5u   l=0.5u   ng=1  as=0.51p    ad=0.51p    ps=3.68u   pd=3.68u  $ wider than XPU, pulls HIGHB up first at power-up
XPU      HIGH   HIGHB  VDDH   VDDH sg13_hv_pmos  w=0.6u   l=0.5u   ng=1  as=0.204p   ad=0.204p   ps=1.88u   pd=1.88u  $ weak, XCAS must overpower it at ss_hot
* With VDD absent both pull-downs are off. HIGHB rises with VDDH and this
* keeper then holds HIGH low, so OUT stays low while VDDH ramps first.
XKEEP    HIGH   HIGHB  VSS    VSS  sg13_hv_nmos  w=0.5u   l=0.6u   ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u  $ weak, only holds a floating HIGH

* ---------------------------------------------------------------------------
* Output inverters
* ---------------------------------------------------------------------------

XOUTN    OUT    HIGHB  VSS    VSS  sg13_hv_nmos  w=2u     l=0.6u   ng=1  as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u  $ discharges the 30 fF load
XOUTP    OUT    HIGHB  VDDH   VDDH sg13_hv_pmos  w=6u     l=0.5u   ng=2  as=2.04p    ad=1.14p    ps=13.36u  pd=6.76u  $ charges the 30 fF load, high switching point
XOUTBN   OUTB   HIGH   VSS    VSS  sg13_hv_nmos  w=0.5u   l=0.6u   ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u  $ light load
XOUTBP   OUTB   HIGH   VDDH   VDDH sg13_hv_pmos  w=1u     l=0.5u   ng=1  as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u  $ light load

* wire loads
XWLOW     LOW    VSS  cparasitic  c=1f
XWLOWB    LOWB   VSS  cparasitic  c=1f
XWHIGH    HIGH   VSS  cparasitic  c=2f
XWHIGHB   HIGHB  VSS  cparasitic  c=2f
XWOUT     OUT    VSS  cparasitic  c=3f
XWOUTB    OUTB   VSS  cparasitic  c=1f

.ends level_shifter

