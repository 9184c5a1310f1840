* ---------------------------------------------------------------------------
* level_shifter.sp    armed DCVS shifter from VDD to VDDH
* ---------------------------------------------------------------------------

.subckt level_shifter VDD VSS VDDH CASG ARM IN INB HIGHB

* ---------------------------------------------------------------------------
* Arm buffers
* ---------------------------------------------------------------------------

XARMBN   ARMB   ARM    VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1   as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u   $ ARM is static
XARMBP   ARMB   ARM    VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1   as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XARMDN   ARMD   ARMB   VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XARMDP   ARMD   ARMB   VDD    VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ charges the 60u XARMED gate

* ---------------------------------------------------------------------------
* Decision pull-down
* ---------------------------------------------------------------------------

* The cascode gates sit on CASG, half of VDDH from cascode_bias. The thin-oxide
* devices below then see at most CASG less the cascode threshold, and the
* cascode still has about 0.4 V more drive than with its gate on VDD.
* Disarmed, ARMED is raised to VDD rather than left floating. The cascode is
* then off and HIGHB does not carry its channel charge through a VDDH ramp.
XCASB    HIGHB  CASG   LOWB   VSS  sg13_hv_nmos  w=160u   l=0.6u   ng=32  as=31.9p   ad=30.4p   ps=182.8u  pd=172.2u  $ wider adds more drain than drive
XPDB     LOWB   IN     ARMED  VSS  sg13_lv_nmos  w=11u    l=0.13u  ng=4   as=2.92p   ad=2.09p   ps=18.62u  pd=12.52u  $ under 20 fF on the comparator output at ff_hot
XARMED   ARMED  ARMD   VSS    VSS  sg13_lv_nmos  w=60u    l=0.13u  ng=12  as=12.9p   ad=11.4p   ps=75.16u  pd=64.56u  $ wide, its drop comes off the cascode drive
XARMEDP  ARMED  ARMD   VDD    VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ cuts the cascode off while disarmed

* ---------------------------------------------------------------------------
* Release pull-down
* ---------------------------------------------------------------------------

XCAS     HIGH   CASG   LOW    VSS  sg13_hv_nmos  w=100u   l=0.6u   ng=20  as=20.5p   ad=19p     ps=118.2u  pd=107.6u  $ pulls HIGH under the XBOOST1 threshold in 200 ps against XPU
XPD      LOW    INB    VSS    VSS  sg13_lv_nmos  w=10u    l=0.13u  ng=4   as=2.65p   ad=1.9p    ps=17.12u  pd=11.52u  $ under 20 fF at ff_hot, where LOW falls from 1.2 V
XDISARM  LOW    ARMB   VSS    VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ holds HIGHB high while disarmed

* ---------------------------------------------------------------------------
* Pull-ups
* ---------------------------------------------------------------------------

XPU      HIGH   HIGHB  VDDH   VDDH sg13_hv_pmos  w=3u     l=0.5u   ng=1   as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u   $ raises HIGH before BOOSTB falls
XPUB     HIGHB  HIGH   VDDH   VDDH sg13_hv_pmos  w=1u     l=0.5u   ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ holder, a decision fights only this

* A strong pull-up of HIGHB would fight every decision, so XBOOST1 and
* XBOOST2 conduct only while HIGH is low and BOOSTB is low. BOOSTB is a late
* copy of HIGHB, so it falls well after HIGH has risen on a decision, holds
* low through the release and rises once HIGHB is back above mid-rail.
XFBN     FBINV  HIGHB  VSS    VSS  sg13_hv_nmos  w=1u     l=0.6u   ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XFBP     FBINV  HIGHB  VDDH   VDDH sg13_hv_pmos  w=0.5u   l=1u     ng=1   as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ long, BOOSTB falls after HIGH has risen
XBBN     BOOSTB FBINV  VSS    VSS  sg13_hv_nmos  w=4u     l=0.6u   ng=1   as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ holds BOOSTB against the XBOOST2 gate coupling
XBBP     BOOSTB FBINV  VDDH   VDDH sg13_hv_pmos  w=1u     l=0.5u   ng=1   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XBOOST1  BOOST  HIGH   VDDH   VDDH sg13_hv_pmos  w=48u    l=0.5u   ng=8   as=10.9p   ad=9.12p   ps=63.64u  pd=51.04u
XBOOST2  HIGHB  BOOSTB BOOST  VDDH sg13_hv_pmos  w=48u    l=0.5u   ng=8   as=10.9p   ad=9.12p   ps=63.64u  pd=51.04u  $ off while idle, so HIGHB sees only its drain

* ---------------------------------------------------------------------------
* Power-up hold
* ---------------------------------------------------------------------------

* With VDD absent both pull-downs are off and the latch would settle on
* leakage. STARTB lags VDDH by about 100 ns, so XSTART holds HIGHB at VDDH
* through a ramp of VDDH and for a few hundred nanoseconds after it, and
* XKEEP then holds HIGH low. Settled, STARTB sits at VDDH and draws nothing.
* A decision in those few hundred nanoseconds fights XSTART and is slow.
XRSTART  VDDH   STARTB VSS  rhigh  w=0.5u  l=200u   $ about 0.5 Mohm
XCSTART  STARTB VSS    cap_cmim  w=12u  l=12u       $ about 0.2 pF
XSTART   HIGHB  STARTB VDDH   VDDH sg13_hv_pmos  w=20u    l=0.5u   ng=4   as=5.3p    ad=3.8p    ps=32.12u  pd=21.52u  $ follows a 1 ns ramp of VDDH
XKEEP    HIGH   HIGHB  VSS    VSS  sg13_hv_nmos  w=0.5u   l=0.6u   ng=1   as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ weak, only holds a floating HIGH

* wire loads
XWARMB    ARMB    VSS  cparasitic  c=1f
XWARMD    ARMD    VSS  cparasitic  c=3f
XWARMED   ARMED   VSS  cparasitic  c=2f
XWLOWB    LOWB    VSS  cparasitic  c=3f
XWLOW     LOW     VSS  cparasitic  c=2f
XWHIGH    HIGH    VSS  cparasitic  c=3f
XWHIGHB   HIGHB   VSS  cparasitic  c=5f
XWFBINV   FBINV   VSS  cparasitic  c=1f
XWBOOSTB  BOOSTB  VSS  cparasitic  c=2f
XWBOOST   BOOST   VSS  cparasitic  c=2f

.ends level_shifter

* ---------------------------------------------------------------------------
* cascode_bias    shared cascode gate bias at half of VDDH
* ---------------------------------------------------------------------------

.subckt cascode_bias VDDH VSS CASG

* divider
XRTOP    VDDH   CASG   VSS  rhigh  w=0.5u  l=1600u  $ about 4.7 Mohm, 0.5 uA at ff_hot with XRBOT
XRBOT    CASG   VSS    VSS  rhigh  w=0.5u  l=1600u

* The decoupling is split evenly between VDDH and VSS, in the divider ratio.
* CASG then follows a fast VDDH ramp at once rather than over the 50 us of
* the divider, and a decision of each of the four shifters, about 0.25 pC
* at ss_hot, moves it by about 10 mV.
XCTOP1   VDDH   CASG   cap_cmim  w=50u  l=50u
XCTOP2   VDDH   CASG   cap_cmim  w=50u  l=50u
XCTOP3   VDDH   CASG   cap_cmim  w=50u  l=50u
XCBOT1   CASG   VSS    cap_cmim  w=50u  l=50u
XCBOT2   CASG   VSS    cap_cmim  w=50u  l=50u
XCBOT3   CASG   VSS    cap_cmim  w=50u  l=50u

.ends cascode_bias
