* ---------------------------------------------------------------------------
* phase_gen.sp    four-phase clock, clock-loss detector and arming
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Phase flop
* ---------------------------------------------------------------------------
* C2MOS master-slave flop on the shared CLK and CLK_BAR, rising-edge
* triggered. RUN low forces the master high and RUN_BAR pulls the slave low,
* so the phase is held low at once even with CLK stopped in either state.
.subckt phase_flop VDD VSS CLK CLK_BAR RUN RUN_BAR D Q QB PHASE

* master, transparent while CLK is low
Xmaster_pd   master_p  D        VDD       VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ setup at ss_cold, 60% duty
Xmaster_pc   MASTER    CLK      master_p  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ setup at ss_cold, 60% duty
Xmaster_nc   MASTER    CLK_BAR  master_n1 VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ three-high stack
Xmaster_nd   master_n1 D        master_n2 VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ three-high stack
Xmaster_nr   master_n2 RUN      VSS       VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ three-high stack
Xmaster_pr   MASTER    RUN      VDD       VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xmaster_w    MASTER    VSS      cparasitic     c=1f

* slave, transparent while CLK is high
Xslave_pm    slave_p   MASTER   VDD       VDD  sg13_lv_pmos w=1.6u  l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ slave rise 120 ps at ss_cold
Xslave_pc    SLAVE     CLK_BAR  slave_p   VDD  sg13_lv_pmos w=1.6u  l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ slave rise 120 ps at ss_cold
Xslave_nc    SLAVE     CLK      slave_n   VSS  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ slave fall 40 ps at ss_cold
Xslave_nm    slave_n   MASTER   VSS       VSS  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ slave fall 40 ps at ss_cold
Xslave_nr    SLAVE     RUN_BAR  VSS       VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ reset only
Xslave_w     SLAVE     VSS      cparasitic     c=1f

* outputs
Xinvert_p    QB        SLAVE    VDD       VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ drives the phase driver
Xinvert_n    QB        SLAVE    VSS       VSS  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ drives the phase driver
Xinvert_w    QB        VSS      cparasitic     c=2f

Xout_p       Q         QB       VDD       VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ one flop input
Xout_n       Q         QB       VSS       VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one flop input
Xout_w       Q         VSS      cparasitic     c=1f

Xdrive_p     PHASE     QB       VDD       VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u pd=6.68u  $ 60 fF phase load
Xdrive_n     PHASE     QB       VSS       VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u  $ 60 fF phase load
.ends phase_flop

.subckt phase_gen VDD VSS CLK EN TRIM_MODE PH0 PH1 PH2 PH3 ARM CLR

* ---------------------------------------------------------------------------
* Mode decode
* ---------------------------------------------------------------------------
Xrun          RUN       EN        TRIM_MODE VDD VSS  sg13g2_or2_1
Xcount_run    COUNT_RUN RUN       CLOCK_OK  VDD VSS  sg13g2_and2_1  $ eight gate loads
Xrun_bar      RUN_BAR   COUNT_RUN VDD       VSS      sg13g2_inv_1
Xarm_mode     ARM_MODE  TRIM_MODE EN        VDD VSS  sg13g2_nor2b_1
Xarm_ok       ARM_OK    ARM_MODE  CLOCK_OK  VDD VSS  sg13g2_and2_1
Xcount_run_w  COUNT_RUN VSS       cparasitic         c=3f
Xarm_ok_w     ARM_OK    VSS       cparasitic         c=3f

* ---------------------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------------------
Xclock_p      CLK_BAR   CLK       VDD VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ four flops, 60 ps at ss_cold
Xclock_n      CLK_BAR   CLK       VSS VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ four flops, 60 ps at ss_cold
Xclock_w      CLK_BAR   VSS       cparasitic     c=3f
Xclk_w        CLK       VSS       cparasitic     c=3f

* ---------------------------------------------------------------------------
* Clock-loss detector
* ---------------------------------------------------------------------------
* Each node is charged by a weak pull-up and cleared on one level of CLK. A
* clock stuck either high or low lets one node rise past the NOR threshold.
Xcharge_hi    WATCH_HI  VSS       VDD VDD  sg13_lv_pmos w=0.15u l=2u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak pull-up, sets the trip time
Xclear_hi     WATCH_HI  CLK       VSS VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ clears the node in one 200 ps phase
Xhold_hi      WATCH_HI  VSS       cap_cmim     w=3u    l=3u                                                         $ 13.5 fF, sets the trip time

Xcharge_lo    WATCH_LO  VSS       VDD VDD  sg13_lv_pmos w=0.15u l=2u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak pull-up, sets the trip time
Xclear_lo     WATCH_LO  CLK_BAR   VSS VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ clears the node in one 200 ps phase
Xhold_lo      WATCH_LO  VSS       cap_cmim     w=3u    l=3u                                                         $ 13.5 fF, sets the trip time

Xclock_ok     CLOCK_OK  WATCH_HI  WATCH_LO  VDD VSS  sg13g2_nor2_1

* ---------------------------------------------------------------------------
* Phase counter
* ---------------------------------------------------------------------------
* Stages 0 and 1 form a two-bit Johnson counter, which has no illegal state.
* Stages 2 and 3 only delay stage 1, so every phase leaves an identical flop.
Xstage0  VDD VSS CLK CLK_BAR COUNT_RUN RUN_BAR QB1 Q0 QB0 PH0  phase_flop
Xstage1  VDD VSS CLK CLK_BAR COUNT_RUN RUN_BAR Q0  Q1 QB1 PH1  phase_flop
Xstage2  VDD VSS CLK CLK_BAR COUNT_RUN RUN_BAR Q1  Q2 QB2 PH2  phase_flop
Xstage3  VDD VSS CLK CLK_BAR COUNT_RUN RUN_BAR Q2  Q3 QB3 PH3  phase_flop

* Unused outputs carry the gates of one master input. QB1 also feeds stage 0,
* and without these loads PH1 lagged the other phases by 7 ps.
Xload_q3_p   VDD  Q3   VDD  VDD  sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as master_pd
Xload_q3_n   VSS  Q3   VSS  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as master_nd
Xload_qb0_p  VDD  QB0  VDD  VDD  sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as master_pd
Xload_qb0_n  VSS  QB0  VSS  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as master_nd
Xload_qb2_p  VDD  QB2  VDD  VDD  sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as master_pd
Xload_qb2_n  VSS  QB2  VSS  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as master_nd
Xload_qb3_p  VDD  QB3  VDD  VDD  sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as master_pd
Xload_qb3_n  VSS  QB3  VSS  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as master_nd

* ---------------------------------------------------------------------------
* Settling counter
* ---------------------------------------------------------------------------
* DONE is sampled from S6 on the rising edge of S3, so it sets at the 72nd
* PH0 cycle (144 ns). It then stops the count clock and holds itself.
Xcount_clock  COUNT_CLK  DONE  PH0  VDD VSS  sg13g2_nor2b_1

Xcount0  S0   S0_N    COUNT_CLK  S0_N  ARM_OK  VDD VSS  sg13g2_dfrbp_1
Xcount1  S1   S1_N    S0_N       S1_N  ARM_OK  VDD VSS  sg13g2_dfrbp_1
Xcount2  S2   S2_N    S1_N       S2_N  ARM_OK  VDD VSS  sg13g2_dfrbp_1
Xcount3  S3   S3_N    S2_N       S3_N  ARM_OK  VDD VSS  sg13g2_dfrbp_1
Xcount4  S4   S4_N    S3_N       S4_N  ARM_OK  VDD VSS  sg13g2_dfrbp_1
Xcount5  S5   S5_N    S4_N       S5_N  ARM_OK  VDD VSS  sg13g2_dfrbp_1
Xcount6  S6   S6_N    S5_N       S6_N  ARM_OK  VDD VSS  sg13g2_dfrbp_1
Xdone    DONE DONE_N  S3         S6    ARM_OK  VDD VSS  sg13g2_dfrbp_1

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
Xarm    ARM  DONE  ARM_OK     VDD VSS  sg13g2_and2_2  $ 40 fF load
Xclear  CLR  ARM   TRIM_MODE  VDD VSS  sg13g2_nor2_2  $ 80 fF load

.ends phase_gen
