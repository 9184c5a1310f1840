* ---------------------------------------------------------------------------
* detector_core.sp    four undershoot comparators with armed level shifters
* ---------------------------------------------------------------------------

.subckt detector_core VDD VSS VDDH PH0 PH1 PH2 PH3 FAST_UV REF CLR ARM
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
+ UV0 UV1 UV2 UV3 FIREB0 FIREB1 FIREB2 FIREB3

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------

XBIAS    VDDH VSS CASG  cascode_bias
XWCASG   CASG  VSS  cparasitic  c=20f

* ---------------------------------------------------------------------------
* Channel 0
* ---------------------------------------------------------------------------

XCOMP0   VDD VSS PH0 REF FAST_UV CLR TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 DECIDE0 DECIDEB0  comparator
XBUF0    UV0     DECIDE0  VDD  VSS        sg13g2_buf_2
XSHIFT0  VDD VSS VDDH CASG ARM DECIDE0 DECIDEB0 FIREB0  level_shifter

XWDEC0   DECIDE0   VSS  cparasitic  c=3f
XWDECB0  DECIDEB0  VSS  cparasitic  c=3f

* ---------------------------------------------------------------------------
* Channel 1
* ---------------------------------------------------------------------------

XCOMP1   VDD VSS PH1 REF FAST_UV CLR TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 DECIDE1 DECIDEB1  comparator
XBUF1    UV1     DECIDE1  VDD  VSS        sg13g2_buf_2
XSHIFT1  VDD VSS VDDH CASG ARM DECIDE1 DECIDEB1 FIREB1  level_shifter

XWDEC1   DECIDE1   VSS  cparasitic  c=3f
XWDECB1  DECIDEB1  VSS  cparasitic  c=3f

* ---------------------------------------------------------------------------
* Channel 2
* ---------------------------------------------------------------------------

XCOMP2   VDD VSS PH2 REF FAST_UV CLR TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 DECIDE2 DECIDEB2  comparator
XBUF2    UV2     DECIDE2  VDD  VSS        sg13g2_buf_2
XSHIFT2  VDD VSS VDDH CASG ARM DECIDE2 DECIDEB2 FIREB2  level_shifter

XWDEC2   DECIDE2   VSS  cparasitic  c=3f
XWDECB2  DECIDEB2  VSS  cparasitic  c=3f

* ---------------------------------------------------------------------------
* Channel 3
* ---------------------------------------------------------------------------

XCOMP3   VDD VSS PH3 REF FAST_UV CLR TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 DECIDE3 DECIDEB3  comparator
XBUF3    UV3     DECIDE3  VDD  VSS        sg13g2_buf_2
XSHIFT3  VDD VSS VDDH CASG ARM DECIDE3 DECIDEB3 FIREB3  level_shifter

XWDEC3   DECIDE3   VSS  cparasitic  c=3f
XWDECB3  DECIDEB3  VSS  cparasitic  c=3f

.ends detector_core
