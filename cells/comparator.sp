* ---------------------------------------------------------------------------
* comparator.sp    preamplifier, double-tail latch and output latch
* ---------------------------------------------------------------------------

.subckt comparator VDD VSS CLK INP INM CLR T0 T1 T2 T3 OUT OUTB

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------

* bias and tail
XRBIAS   VDD     BIAS    VSS  rhigh  w=0.5u  l=80u  $ about 3.5 uA at tt
XBIAS    BIAS    BIAS    VSS     VSS  sg13_lv_nmos  w=1u     l=2u     ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u  $ long channel for a quiet mirror
XPTAIL   PTAIL   BIAS    VSS     VSS  sg13_lv_nmos  w=8u     l=2u     ng=4  as=2.12p    ad=1.52p    ps=14.12u   pd=9.52u  $ eight times the reference

* input pair, cascodes and loads
* The cascode gates sit on VDD, which leaves the pair about 0.3 V of drain
* to source with the rail at 1.00 V. The cascodes keep the wide pair's drain
* capacitance off the outputs, so the output time constant is 0.08 ns at
* ss_hot.
XPREP    CASM    INP     PTAIL   VSS  sg13_lv_nmos  w=32u    l=1u     ng=8  as=7.28p    ad=6.08p    ps=43.64u   pd=35.04u  $ weak inversion for the most gm per current
XPREM    CASP    INM     PTAIL   VSS  sg13_lv_nmos  w=32u    l=1u     ng=8  as=7.28p    ad=6.08p    ps=43.64u   pd=35.04u  $ weak inversion for the most gm per current
XCASM    PREM    VDD     CASM    VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u  $ hides the pair's drain capacitance
XCASP    PREP    VDD     CASP    VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u  $ hides the pair's drain capacitance
XRLOADP  VDD     PREP    VSS  rhigh  w=2u    l=24u  $ 48 um2 for matching
XRLOADM  VDD     PREM    VSS  rhigh  w=2u    l=24u  $ 48 um2 for matching

* ---------------------------------------------------------------------------
* Double-tail latch
* ---------------------------------------------------------------------------

* integrating stage
* Both DI nodes end every decision at VSS and start every one at VDD, so
* the kick on the preamplifier outputs is the same whatever was decided.
XTAIL    TAIL    CLK     VSS     VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u
XSAP     DIM     PREP    TAIL    VSS  sg13_lv_nmos  w=1u     l=0.6u   ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u  $ 0.6 um2, divided by the preamplifier gain
XSAM     DIP     PREM    TAIL    VSS  sg13_lv_nmos  w=1u     l=0.6u   ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u  $ 0.6 um2, divided by the preamplifier gain
XRSTP    DIP     CLK     VDD     VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XRSTM    DIM     CLK     VDD     VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* latch clock
XCLKBN   CLKB    CLK     VSS     VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XCLKBP   CLKB    CLK     VDD     VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* regenerating stage
* SET and RESET start at VSS, held there by the DI nodes, and rise through
* the PMOS pair as the DI nodes fall. The first stage gains only about 1.5
* before this stage, so the PMOS pair and the hold devices set most of the
* input offset, hence their lengths.
XTOP     TOP     CLKB    VDD     VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1  as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u  $ no latch current while CLK is low
XLATPS   SET     RESET   TOP     VDD  sg13_lv_pmos  w=3u     l=0.2u   ng=1  as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u
XLATPR   RESET   SET     TOP     VDD  sg13_lv_pmos  w=3u     l=0.2u   ng=1  as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u
XLATNS   SET     RESET   VSS     VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XLATNR   RESET   SET     VSS     VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XHOLDS   SET     DIM     VSS     VSS  sg13_lv_nmos  w=1.5u   l=0.25u  ng=1  as=0.51p    ad=0.51p    ps=3.68u    pd=3.68u  $ holds SET low until DIM falls
XHOLDR   RESET   DIP     VSS     VSS  sg13_lv_nmos  w=1.5u   l=0.25u  ng=1  as=0.51p    ad=0.51p    ps=3.68u    pd=3.68u  $ holds RESET low until DIP falls

* ---------------------------------------------------------------------------
* Offset trim
* ---------------------------------------------------------------------------

* A trim device is a MOS capacitor with its gate on a DI node and its
* source and drain on a code bit. A low bit inverts the channel and loads
* the node, a high bit leaves it depleted. The code loads DIP (INM side)
* and DIM carries a fixed copy of code 8, so a higher code speeds the INM
* side and raises the threshold.

XTRIMP0  T0      DIP     T0      VSS  sg13_lv_nmos  w=0.24u  l=0.22u  ng=1  as=0.0816p  ad=0.0816p  ps=1.16u    pd=1.16u     $ 1 LSB
XTRIMP1  T1      DIP     T1      VSS  sg13_lv_nmos  w=0.48u  l=0.22u  ng=1  as=0.1632p  ad=0.1632p  ps=1.64u    pd=1.64u     $ 2 LSB
XTRIMP2  T2      DIP     T2      VSS  sg13_lv_nmos  w=0.96u  l=0.22u  ng=1  as=0.3264p  ad=0.3264p  ps=2.6u     pd=2.6u      $ 4 LSB
XTRIMP3  T3      DIP     T3      VSS  sg13_lv_nmos  w=1.92u  l=0.22u  ng=1  as=0.6528p  ad=0.6528p  ps=4.52u    pd=4.52u     $ 8 LSB
XTRIMM0  VSS     DIM     VSS     VSS  sg13_lv_nmos  w=0.24u  l=0.22u  ng=1  as=0.0816p  ad=0.0816p  ps=1.16u    pd=1.16u
XTRIMM1  VSS     DIM     VSS     VSS  sg13_lv_nmos  w=0.48u  l=0.22u  ng=1  as=0.1632p  ad=0.1632p  ps=1.64u    pd=1.64u
XTRIMM2  VSS     DIM     VSS     VSS  sg13_lv_nmos  w=0.96u  l=0.22u  ng=1  as=0.3264p  ad=0.3264p  ps=2.6u     pd=2.6u
XTRIMM3  VDD     DIM     VDD     VSS  sg13_lv_nmos  w=1.92u  l=0.22u  ng=1  as=0.6528p  ad=0.6528p  ps=4.52u    pd=4.52u

* ---------------------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------------------

* SET and RESET each drive one NAND gate and nothing else. The pull-downs
* of OUT and OUTB hang on the NAND outputs through inverters, because on
* SET and RESET their Miller charge depended on the held state and moved
* the trip point with the previous decision.
XLATMN   LATM    SET     LATMC   VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XLATMNC  LATMC   CLRB    VSS     VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u  $ no set while CLR is high
XLATMP   LATM    SET     VDD     VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XLATMPC  LATM    CLRB    VDD     VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XLATPN   LATP    RESET   LATPC   VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
XLATPNC  LATPC   VDD     VSS     VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u  $ matches XLATMNC
XLATPP   LATP    RESET   VDD     VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XLATPPC  LATP    VDD     VDD     VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u  $ matches XLATMPC

* clear
XCLRN    CLRB    CLR     VSS     VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XCLRP    CLRB    CLR     VDD     VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u

* output drivers
XSETP    OUT     LATM    VDD     VDD  sg13_lv_pmos  w=3u     l=0.13u  ng=1  as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u  $ 20 fF and a buf_2 on OUT
XSETHN   SETH    LATM    VSS     VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XSETHP   SETH    LATM    VDD     VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XRESETHN RESETH  LATP    VSS     VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XRESETHP RESETH  LATP    VDD     VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  as=0.204p   ad=0.204p   ps=1.88u    pd=1.88u
XSETN    OUTB    SETH    VSS     VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1  as=0.51p    ad=0.51p    ps=3.68u    pd=3.68u
XRESETP  OUTB    LATP    VDD     VDD  sg13_lv_pmos  w=3u     l=0.13u  ng=1  as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u  $ 20 fF on OUTB
XRESETN  OUT     RESETH  VSS     VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1  as=0.51p    ad=0.51p    ps=3.68u    pd=3.68u
XCLRO    OUT     CLR     VSS     VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u
XCLROB   OUTB    CLRB    VDD     VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* keepers
XSENSEN  Q       OUT     VSS     VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XSENSEP  Q       OUT     VDD     VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XKEEPN   OUT     Q       VSS     VSS  sg13_lv_nmos  w=0.15u  l=0.5u   ng=1  as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u  $ weak, lost to the drivers
XKEEPP   OUT     Q       VDD     VDD  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1  as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u  $ weak, lost to the drivers
XSENSEBN QB      OUTB    VSS     VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XSENSEBP QB      OUTB    VDD     VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u
XKEEPBN  OUTB    QB      VSS     VSS  sg13_lv_nmos  w=0.15u  l=0.5u   ng=1  as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u  $ weak, lost to the drivers
XKEEPBP  OUTB    QB      VDD     VDD  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1  as=0.051p   ad=0.051p   ps=0.98u    pd=0.98u  $ weak, lost to the drivers

* wire loads
XWPREP    PREP   VSS  cparasitic  c=2f
XWPREM    PREM   VSS  cparasitic  c=2f
XWPTAIL   PTAIL  VSS  cparasitic  c=1f
XWCASP    CASP   VSS  cparasitic  c=1f
XWCASM    CASM   VSS  cparasitic  c=1f
XWTAIL    TAIL   VSS  cparasitic  c=1f
XWDIP     DIP    VSS  cparasitic  c=6.4f  $ as drawn
XWDIM     DIM    VSS  cparasitic  c=6.4f  $ as drawn
XWCLKB    CLKB   VSS  cparasitic  c=1f
XWTOP     TOP    VSS  cparasitic  c=1f
XWSET     SET    VSS  cparasitic  c=1f
XWRESET   RESET  VSS  cparasitic  c=1f
XWLATP    LATP   VSS  cparasitic  c=1f
XWLATM    LATM   VSS  cparasitic  c=1f
XWQ       Q      VSS  cparasitic  c=1f
XWQB      QB     VSS  cparasitic  c=1f
XWCLRB    CLRB   VSS  cparasitic  c=1f
XWSETH    SETH   VSS  cparasitic  c=0.5f
XWRESETH  RESETH VSS  cparasitic  c=0.5f
XWOUT     OUT    VSS  cparasitic  c=2f
XWOUTB    OUTB   VSS  cparasitic  c=2f

.ends comparator
