* ---------------------------------------------------------------------------
* detector_core.sp    four undershoot comparators with gated level shifters
* ---------------------------------------------------------------------------

.subckt detector_core VDD VSS VDDH PH0 PH1 PH2 PH3 FAST_UV REF CLR ARM
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
+ UV0 UV1 UV2 UV3 FIRE0 FIRE1 FIRE2 FIRE3

* ---------------------------------------------------------------------------
* Channel 0
* ---------------------------------------------------------------------------

XCOMP0   VDD VSS PH0 REF FAST_UV CLR TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 DECIDE0 DECIDEB0  comparator
XBUF0    UV0     DECIDE0  VDD  VSS        sg13g2_buf_2
XGATE0   ENB0    DECIDE0  ARM  VDD  VSS   sg13g2_nand2_2
XINV0    EN0     ENB0     VDD  VSS        sg13g2_inv_2
XSHIFT0  VDD VSS VDDH EN0 ENB0 FIRE0 FIREB0  level_shifter

XWDEC0   DECIDE0  VSS  cparasitic  c=3f
XWEN0    EN0      VSS  cparasitic  c=2f
XWENB0   ENB0     VSS  cparasitic  c=2f

* ---------------------------------------------------------------------------
* Channel 1
* ---------------------------------------------------------------------------

XCOMP1   VDD VSS PH1 REF FAST_UV CLR TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 DECIDE1 DECIDEB1  comparator
XBUF1    UV1     DECIDE1  VDD  VSS        sg13g2_buf_2
XGATE1   ENB1    DECIDE1  ARM  VDD  VSS   sg13g2_nand2_2
XINV1    EN1     ENB1     VDD  VSS        sg13g2_inv_2
XSHIFT1  VDD VSS VDDH EN1 ENB1 FIRE1 FIREB1  level_shifter

XWDEC1   DECIDE1  VSS  cparasitic  c=3f
XWEN1    EN1      VSS  cparasitic  c=2f
XWENB1   ENB1     VSS  cparasitic  c=2f

* ---------------------------------------------------------------------------
* Channel 2
* ---------------------------------------------------------------------------

XCOMP2   VDD VSS PH2 REF FAST_UV CLR TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 DECIDE2 DECIDEB2  comparator
XBUF2    UV2     DECIDE2  VDD  VSS        sg13g2_buf_2
XGATE2   ENB2    DECIDE2  ARM  VDD  VSS   sg13g2_nand2_2
XINV2    EN2     ENB2     VDD  VSS        sg13g2_inv_2
XSHIFT2  VDD VSS VDDH EN2 ENB2 FIRE2 FIREB2  level_shifter

XWDEC2   DECIDE2  VSS  cparasitic  c=3f
XWEN2    EN2      VSS  cparasitic  c=2f
XWENB2   ENB2     VSS  cparasitic  c=2f

* ---------------------------------------------------------------------------
* Channel 3
* ---------------------------------------------------------------------------

XCOMP3   VDD VSS PH3 REF FAST_UV CLR TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 DECIDE3 DECIDEB3  comparator
XBUF3    UV3     DECIDE3  VDD  VSS        sg13g2_buf_2
XGATE3   ENB3    DECIDE3  ARM  VDD  VSS   sg13g2_nand2_2
XINV3    EN3     ENB3     VDD  VSS        sg13g2_inv_2
XSHIFT3  VDD VSS VDDH EN3 ENB3 FIRE3 FIREB3  level_shifter

XWDEC3   DECIDE3  VSS  cparasitic  c=3f
XWEN3    EN3      VSS  cparasitic  c=2f
XWENB3   ENB3     VSS  cparasitic  c=2f

.ends detector_core
