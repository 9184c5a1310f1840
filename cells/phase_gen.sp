* ---------------------------------------------------------------------------
* phase_gen.sp    four-phase clock, clock-loss detector and arming
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Phase flop
* ---------------------------------------------------------------------------
* C2MOS master-slave flop on the shared CLK and CLK_BAR, rising-edge
* triggered. RUN low forces the master high and RUN_BAR pulls the slave low,
* so the phase is held low at once even with CLK stopped in either state.
* The next stage reads SLAVE itself. A two-inverter output buffer made the
* clock to data path longer than one CLK cycle at 1.00 V at the slow corner.
* CLK_PULLUP clocks the master pull-up alone, so that stage 0 can close it
* late.
.subckt phase_flop VDD VSS CLK CLK_BAR CLK_PULLUP RUN RUN_BAR HOLD D SLAVE QB PHASE

* master, transparent while CLK is low
* D comes from the dynamic SLAVE of the stage before, which the D devices
* kick back through their gate capacitance as MASTER moves. Wider D devices
* left that SLAVE at 0.3 V and lost edges at ss_cold.
Xmaster_pd   master_p  D        VDD       VDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u  $ settles in the CLK low time at 1.00 V, ss_cold
Xmaster_pc   MASTER    CLK_PULLUP master_p VDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u  $ settles in the CLK low time at 1.00 V, ss_cold
Xmaster_nc   MASTER    CLK_BAR  master_n1 VSS  sg13_lv_nmos w=1.2u  l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ three-high stack
Xmaster_nd   master_n1 D        master_n2 VSS  sg13_lv_nmos w=1.2u  l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ three-high stack
Xmaster_nr   master_n2 RUN      VSS       VSS  sg13_lv_nmos w=1.2u  l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ three-high stack
Xmaster_pr   MASTER    RUN      VDD       VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xmaster_w    MASTER    VSS      cparasitic     c=1f

* slave, transparent while CLK is high
Xslave_pm    slave_p   MASTER   VDD       VDD  sg13_lv_pmos w=2.4u  l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ next master and QB, 45% duty at ss_cold
Xslave_pc    SLAVE     CLK_BAR  slave_p   VDD  sg13_lv_pmos w=2.4u  l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ next master and QB, 45% duty at ss_cold
Xslave_nc    SLAVE     CLK      slave_n   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ next master and QB, 45% duty at ss_cold
Xslave_nm    slave_n   MASTER   VSS       VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ next master and QB, 45% duty at ss_cold
Xslave_nr    SLAVE     RUN_BAR  VSS       VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xslave_w     SLAVE     VSS      cparasitic     c=1f

* output
* QB is skewed towards its falling edge, which times the rising phase. A
* larger inverter loads SLAVE enough to lose edges at ss_cold.
Xinvert_p    QB        SLAVE    VDD       VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ phase falling edge, light on SLAVE
Xinvert_n    QB        SLAVE    VSS       VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ phase rising edge
Xinvert_w    QB        VSS      cparasitic     c=2f

* PHASE = NOR(QB, HOLD), so the comparators rest while the macro is cleared
Xdrive_p     drive_p   QB       VDD       VDD  sg13_lv_pmos w=4u    l=0.13u ng=2 as=1.04p  ad=0.68p  ps=9.04u pd=4.46u  $ stacked, 60 fF, light on QB for the low time
Xdrive_ph    PHASE     HOLD     drive_p   VDD  sg13_lv_pmos w=4u    l=0.13u ng=2 as=0.68p  ad=1.04p  ps=4.46u pd=9.04u  $ stacked, 60 fF phase load
Xdrive_n     PHASE     QB       VSS       VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u  $ 60 fF phase load
Xdrive_nh    PHASE     HOLD     VSS       VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ holds the phase low
Xdrive_w     drive_p   VSS      cparasitic     c=1f
.ends phase_flop

* ---------------------------------------------------------------------------
* Count flop
* ---------------------------------------------------------------------------
* Dynamic C2MOS toggle stage, clocked by the true and complement outputs of
* the stage before it. COUNT_EN low pulls MASTER high, and the slave clears
* BIT once CK is high. In reset every later stage sees CK high, so its master
* is off and never fights the reset device. The clock of the first stage
* keeps running in reset, so its master pull-down is cut through FOOT.
.subckt count_flop VDD VSS CK CK_BAR COUNT_EN FOOT BIT BIT_BAR

* master, transparent while CK is low
Xmaster_pd   master_p  BIT_BAR  VDD       VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ settles well within 1 ns
Xmaster_pc   MASTER    CK       master_p  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ settles well within 1 ns
Xmaster_nc   MASTER    CK_BAR   master_n  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ settles well within 1 ns
Xmaster_nd   master_n  BIT_BAR  FOOT      VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ settles well within 1 ns
Xmaster_pr   MASTER    COUNT_EN VDD       VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xmaster_w    MASTER    VSS      cparasitic     c=1f

* slave, transparent while CK is high
Xslave_pm    slave_p   MASTER   VDD       VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ settles well within 1 ns
Xslave_pc    BIT       CK_BAR   slave_p   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ settles well within 1 ns
Xslave_nc    BIT       CK       slave_n   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ settles well within 1 ns
Xslave_nm    slave_n   MASTER   VSS       VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ settles well within 1 ns
Xslave_w     BIT       VSS      cparasitic     c=1f

* output
Xinvert_p    BIT_BAR   BIT      VDD       VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ own master and the next stage
Xinvert_n    BIT_BAR   BIT      VSS       VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ own master and the next stage
Xinvert_w    BIT_BAR   VSS      cparasitic     c=1f
.ends count_flop

.subckt phase_gen VDD VSS CLK EN TRIM_MODE PH0 PH1 PH2 PH3 ARM CLR

* ---------------------------------------------------------------------------
* Mode decode
* ---------------------------------------------------------------------------
Xrun_bar      RUN_BAR   EN        TRIM_MODE  CLOCK_OK  VDD VSS  sg13g2_o21ai_1  $ seven gate loads
Xcount_run    COUNT_RUN RUN_BAR   VDD        VSS                sg13g2_inv_1    $ eight gate loads
Xarm_ok       ARM_OK    RUN_BAR   TRIM_MODE  VDD       VSS      sg13g2_nor2_1
Xcount_en     COUNT_EN  RUN_BAR   TRIM_MODE  DONE      VDD VSS  sg13g2_nor3_1   $ eight gate loads
Xrun_bar_w    RUN_BAR   VSS       cparasitic           c=3f
Xcount_run_w  COUNT_RUN VSS       cparasitic           c=3f
Xarm_ok_w     ARM_OK    VSS       cparasitic           c=2f
Xcount_en_w   COUNT_EN  VSS       cparasitic           c=4f

* ---------------------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------------------
* The kit buffer that brings CLK cannot drive the flops with sharp edges at
* 1.00 V, and its slow edges cost the latches most of each half cycle. CLK
* therefore drives a two-inverter buffer alone, and the flops run on CLK_INT.
Xinput_p      CLK_IN_BAR CLK        VDD VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u   $ fanout 4 to the driver
Xinput_n      CLK_IN_BAR CLK        VSS VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ fanout 4 to the driver
Xdriver_p     CLK_INT    CLK_IN_BAR VDD VDD  sg13_lv_pmos w=8u    l=0.13u ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ four flops and CLK_BAR, 40 fF
Xdriver_n     CLK_INT    CLK_IN_BAR VSS VSS  sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ four flops and CLK_BAR, 40 fF
Xclock_p      CLK_BAR    CLK_INT    VDD VDD  sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ four flops, 30 fF
Xclock_n      CLK_BAR    CLK_INT    VSS VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ four flops, 30 fF

* The stage 0 master reads the Johnson inversion, one inverter later than
* the other masters read their data. Its pull-up closes on CLK_LATE, one
* inverter after CLK_BAR, which buys that time. Note that the new LOOP value
* arrives a slave and an inverter after CLK_BAR, so a later close would eat
* into the hold margin at ff.
Xlate_p       CLK_LATE   CLK_BAR    VDD VDD  sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ one master pull-up
Xlate_n       CLK_LATE   CLK_BAR    VSS VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ one master pull-up

Xclk_w        CLK        VSS        cparasitic     c=3f
Xinput_w      CLK_IN_BAR VSS        cparasitic     c=1f
Xclk_int_w    CLK_INT    VSS        cparasitic     c=3f
Xclock_w      CLK_BAR    VSS        cparasitic     c=3f
Xlate_w       CLK_LATE   VSS        cparasitic     c=1f

* ---------------------------------------------------------------------------
* Clock-loss detector
* ---------------------------------------------------------------------------
* Each node is charged by a weak pull-up and cleared on one level of CLK. A
* clock stuck either high or low lets one node rise past the NOR threshold.
Xcharge_hi    WATCH_HI  VSS       VDD VDD  sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ trips in 4.6 ns at ss_hot
Xclear_hi     WATCH_HI  CLK       VSS VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ clears the node in one 200 ps phase
Xhold_hi      WATCH_HI  VSS       cap_cmim     w=3u    l=3u                                                         $ 13.5 fF, sets the trip time

Xcharge_lo    WATCH_LO  VSS       VDD VDD  sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ trips in 4.6 ns at ss_hot
Xclear_lo     WATCH_LO  CLK_BAR   VSS VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ clears the node in one 200 ps phase
Xhold_lo      WATCH_LO  VSS       cap_cmim     w=3u    l=3u                                                         $ 13.5 fF, sets the trip time

Xclock_ok     CLOCK_OK  WATCH_HI  WATCH_LO  VDD VSS  sg13g2_nor2_1

* ---------------------------------------------------------------------------
* Phase counter
* ---------------------------------------------------------------------------
* Stages 0 and 1 form a two-bit Johnson counter, which has no illegal state.
* Stages 2 and 3 only delay stage 1, so every phase leaves an identical flop.
Xstage0  VDD VSS CLK_INT CLK_BAR CLK_LATE COUNT_RUN RUN_BAR CLR LOOP S0 QB0 PH0  phase_flop
Xstage1  VDD VSS CLK_INT CLK_BAR CLK_INT  COUNT_RUN RUN_BAR CLR S0   S1 QB1 PH1  phase_flop
Xstage2  VDD VSS CLK_INT CLK_BAR CLK_INT  COUNT_RUN RUN_BAR CLR S1   S2 QB2 PH2  phase_flop
Xstage3  VDD VSS CLK_INT CLK_BAR CLK_INT  COUNT_RUN RUN_BAR CLR S2   S3 QB3 PH3  phase_flop

* Johnson inversion
* Its own small inverter, because QB1 carries the phase driver and was too
* slow to reach the stage 0 master within one CLK cycle.
Xloop_p       LOOP       S1         VDD VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ skewed, LOOP falls early on a slow SLAVE rise
Xloop_n       LOOP       S1         VSS VSS  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u   $ skewed, LOOP falls early on a slow SLAVE rise
Xloop_w       LOOP       VSS        cparasitic     c=1f

* count clock
Xcount_clock_p COUNT_CLK QB0        VDD VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ one flop input
Xcount_clock_n COUNT_CLK QB0        VSS VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ one flop input
Xcount_clock_w COUNT_CLK VSS        cparasitic     c=1f

* Every SLAVE carries one master and every QB one phase driver. The loop
* inverter and the count clock are matched by wire loads, because an unequal
* load shifts its phase by several picoseconds.
Xload_s0      S0   VSS  cparasitic  c=1f    $ loop inverter
Xload_s2      S2   VSS  cparasitic  c=1f    $ loop inverter
Xload_s3      S3   VSS  cparasitic  c=4f    $ master input and loop inverter
Xload_qb1     QB1  VSS  cparasitic  c=1f    $ count clock
Xload_qb2     QB2  VSS  cparasitic  c=1f    $ count clock
Xload_qb3     QB3  VSS  cparasitic  c=1f    $ count clock

* ---------------------------------------------------------------------------
* Settling counter
* ---------------------------------------------------------------------------
* Seven-bit ripple counter stepped by every PH0 cycle. DONE is set at count
* 72 (BIT6 and BIT3, 144 ns) and then holds the counter in reset, so no
* dynamic node is left floating while armed. During the count the last stage
* holds a node for up to 64 ns, which moved by less than 0.1 V at ff_hot.
Xcount_foot   COUNT_FOOT COUNT_EN VSS VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as master_nd

Xcount0  VDD VSS QB0      COUNT_CLK COUNT_EN COUNT_FOOT BIT0 BIT0_BAR  count_flop
Xcount1  VDD VSS BIT0_BAR BIT0  COUNT_EN VSS        BIT1 BIT1_BAR  count_flop
Xcount2  VDD VSS BIT1_BAR BIT1  COUNT_EN VSS        BIT2 BIT2_BAR  count_flop
Xcount3  VDD VSS BIT2_BAR BIT2  COUNT_EN VSS        BIT3 BIT3_BAR  count_flop
Xcount4  VDD VSS BIT3_BAR BIT3  COUNT_EN VSS        BIT4 BIT4_BAR  count_flop
Xcount5  VDD VSS BIT4_BAR BIT4  COUNT_EN VSS        BIT5 BIT5_BAR  count_flop
Xcount6  VDD VSS BIT5_BAR BIT5  COUNT_EN VSS        BIT6 BIT6_BAR  count_flop

* DONE latch. The set stack and the clear device both overpower the long
* keeper, and they are never on together because ARM_OK low resets the count.
* Benches that start armed hold DONE at VDD and DONE_BAR at 0.
Xset_high     done_set  BIT6      VSS       VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ overpowers the keeper
Xset_low      DONE_BAR  BIT3      done_set  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ overpowers the keeper
Xclear_done   DONE_BAR  ARM_OK    VDD       VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ overpowers the keeper
Xkeep_p       DONE_BAR  DONE      VDD       VDD  sg13_lv_pmos w=0.15u l=0.5u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long, so set and clear win
Xkeep_n       DONE_BAR  DONE      VSS       VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long, so set and clear win
Xdone_p       DONE      DONE_BAR  VDD       VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ three gate loads
Xdone_n       DONE      DONE_BAR  VSS       VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ three gate loads
Xdone_bar_w   DONE_BAR  VSS       cparasitic     c=1f
Xdone_w       DONE      VSS       cparasitic     c=2f

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
Xarm    ARM  DONE  ARM_OK     VDD VSS  sg13g2_and2_2  $ 40 fF load
Xclear  CLR  ARM   TRIM_MODE  VDD VSS  sg13g2_nor2_2  $ 80 fF load

.ends phase_gen
