* ---------------------------------------------------------------------------
* comparator.sp    preamplifier, StrongARM and SR latch with offset trim
* ---------------------------------------------------------------------------

.subckt comparator VDD VSS CLK INP INM CLR T0 T1 T2 T3 OUT OUTB

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------

* bias and tail
XRBIAS   VDD    BIAS   VSS  rhigh  w=0.5u  l=50u  $ about 5 uA into XBIAS at tt
XBIAS    BIAS   BIAS   VSS    VSS  sg13_lv_nmos  w=2u     l=2u     ng=1  as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u  $ long channel for a quiet mirror
XPTAIL   PTAIL  BIAS   VSS    VSS  sg13_lv_nmos  w=4u     l=2u     ng=2  as=1.36p    ad=0.76p    ps=9.36u   pd=4.76u  $ twice the reference, about 10 uA

* input pair and loads
XPREP    PREM   INP    PTAIL  VSS  sg13_lv_nmos  w=16u    l=2u     ng=4  as=4.24p    ad=3.04p    ps=26.12u  pd=17.52u  $ 32 um2 a side sets the input offset
XPREM    PREP   INM    PTAIL  VSS  sg13_lv_nmos  w=16u    l=2u     ng=4  as=4.24p    ad=3.04p    ps=26.12u  pd=17.52u  $ 32 um2 a side sets the input offset
XRLOADP  VDD    PREP   VSS  rhigh  w=0.5u  l=9u  $ gain of about 3, outputs near 1 V
XRLOADM  VDD    PREM   VSS  rhigh  w=0.5u  l=9u  $ gain of about 3, outputs near 1 V

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------

* input pair and tail
XTAIL    TAIL   CLK    VSS    VSS  sg13_lv_nmos  w=4u     l=0.13u  ng=2  as=1.36p    ad=0.76p    ps=9.36u   pd=4.76u  $ full current within the clock edge
XSAP     DIM    PREP   TAIL   VSS  sg13_lv_nmos  w=4u     l=0.3u   ng=2  as=1.36p    ad=0.76p    ps=9.36u   pd=4.76u  $ 1.2 um2 keeps the latch offset under the preamp gain
XSAM     DIP    PREM   TAIL   VSS  sg13_lv_nmos  w=4u     l=0.3u   ng=2  as=1.36p    ad=0.76p    ps=9.36u   pd=4.76u  $ 1.2 um2 keeps the latch offset under the preamp gain

* cross-coupled pair
XLATNM   LATM   LATP   DIM    VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u  $ regeneration once DI falls
XLATNP   LATP   LATM   DIP    VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u  $ regeneration once DI falls
XLATPM   LATM   LATP   VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1  as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u  $ restores the winning node at ss_cold
XLATPP   LATP   LATM   VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1  as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u  $ restores the winning node at ss_cold

* reset
XRSTLM   LATM   CLK    VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u  $ reset within the 1 ns low phase
XRSTLP   LATP   CLK    VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u  $ reset within the 1 ns low phase
XRSTDM   DIM    CLK    VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u  $ reset within the 1 ns low phase
XRSTDP   DIP    CLK    VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u  $ reset within the 1 ns low phase

* ---------------------------------------------------------------------------
* Offset trim
* ---------------------------------------------------------------------------

* A trim device is a MOS capacitor with its gate on a DI node and its
* source and drain on a code bit. A low bit inverts the channel and loads
* the node, a high bit leaves it depleted. The code loads DIP (INM side)
* and DIM carries a fixed copy of code 8, so a higher code speeds the INM
* side and raises the threshold.
XTRIMP0  T0     DIP    T0     VSS  sg13_lv_nmos  w=0.15u  l=0.175u ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u  $ 1 LSB
XTRIMP1  T1     DIP    T1     VSS  sg13_lv_nmos  w=0.3u   l=0.175u ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u  $ 2 LSB
XTRIMP2  T2     DIP    T2     VSS  sg13_lv_nmos  w=0.6u   l=0.175u ng=1  as=0.204p   ad=0.204p   ps=1.88u   pd=1.88u  $ 4 LSB
XTRIMP3  T3     DIP    T3     VSS  sg13_lv_nmos  w=1.2u   l=0.175u ng=1  as=0.408p   ad=0.408p   ps=3.08u   pd=3.08u  $ 8 LSB
XTRIMM0  VSS    DIM    VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.175u ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u  $ fixed code 8
XTRIMM1  VSS    DIM    VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.175u ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u  $ fixed code 8
XTRIMM2  VSS    DIM    VSS    VSS  sg13_lv_nmos  w=0.6u   l=0.175u ng=1  as=0.204p   ad=0.204p   ps=1.88u   pd=1.88u  $ fixed code 8
XTRIMM3  VDD    DIM    VDD    VSS  sg13_lv_nmos  w=1.2u   l=0.175u ng=1  as=0.408p   ad=0.408p   ps=3.08u   pd=3.08u  $ fixed code 8

* ---------------------------------------------------------------------------
* SR latch
* ---------------------------------------------------------------------------

* The inverters isolate the latch nodes from the SR state, which otherwise
* loads one node more than the other and gives a few millivolts of
* hysteresis at the inputs.
XSETN    SET    LATM   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u  $ small load on the latch node
XSETP    SET    LATM   VDD    VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  as=0.51p    ad=0.51p    ps=3.68u   pd=3.68u  $ high threshold, switches early
XRESETN  RESET  LATP   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u  $ small load on the latch node
XRESETP  RESET  LATP   VDD    VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  as=0.51p    ad=0.51p    ps=3.68u   pd=3.68u  $ high threshold, switches early

* clear
XCLRN    CLRB   CLR    VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u  $ static
XCLRP    CLRB   CLR    VDD    VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u  $ static

* Q and QB form a ratioed latch. SET pulls Q low and RESET or CLR pulls QB
* low, and the weak keepers hold the state while the StrongARM resets.
XSETQ1   Q      SET    SETQ   VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1  as=0.51p    ad=0.51p    ps=3.68u   pd=3.68u  $ overpowers XKEEPP
XSETQ2   SETQ   CLRB   VSS    VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1  as=0.51p    ad=0.51p    ps=3.68u   pd=3.68u  $ blocks SET while CLR is high
XRESETQB QB     RESET  VSS    VSS  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1  as=0.255p   ad=0.255p   ps=2.18u   pd=2.18u  $ overpowers XKEEPBP
XCLRQB   QB     CLR    VSS    VSS  sg13_lv_nmos  w=0.75u  l=0.13u  ng=1  as=0.255p   ad=0.255p   ps=2.18u   pd=2.18u  $ clears while CLR is high

* keepers
XKEEPN   Q      QB     VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u  $ weak keeper
XKEEPP   Q      QB     VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u  $ weak keeper, lost to XSETQ1
XKEEPBN  QB     Q      VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u  $ weak keeper
XKEEPBP  QB     Q      VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u  $ weak keeper, lost to XRESETQB

* output inverters
XOUTN    OUT    Q      VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u  $ drives DECIDE and about 10 fF
XOUTP    OUT    Q      VDD    VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1  as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u  $ drives DECIDE and about 10 fF
XOUTBN   OUTB   QB     VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u  $ light load
XOUTBP   OUTB   QB     VDD    VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u  $ light load

* wire loads
XWPREP    PREP   VSS  cparasitic  c=2f
XWPREM    PREM   VSS  cparasitic  c=2f
XWPTAIL   PTAIL  VSS  cparasitic  c=1f
XWTAIL    TAIL   VSS  cparasitic  c=2f
XWDIP     DIP    VSS  cparasitic  c=1f
XWDIM     DIM    VSS  cparasitic  c=1f
XWLATP    LATP   VSS  cparasitic  c=2f
XWLATM    LATM   VSS  cparasitic  c=2f
XWSET     SET    VSS  cparasitic  c=1f
XWRESET   RESET  VSS  cparasitic  c=1f
XWOUT     OUT    VSS  cparasitic  c=2f
XWOUTB    OUTB   VSS  cparasitic  c=2f
XWQ       Q      VSS  cparasitic  c=1f
XWQB      QB     VSS  cparasitic  c=1f

.ends comparator
