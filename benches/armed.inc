* ---------------------------------------------------------------------------
* armed.inc    start of the whole-macro benches in the armed state
* ---------------------------------------------------------------------------
* The clock-loss detector and the settling flop start where they stand 150 ns
* after EN rises, so these benches skip a warm-up that the startup bench
* simulates in full. The dynamic phase flops get a consistent Johnson state,
* and every decision latch and level shifter starts cleared, because the
* operating point otherwise leaves cross-coupled pairs at their balance point.
* The comparators on the two phases that are high at t = 0 start precharged,
* as if their clock had just risen. Holding them decided made the first time
* step fail, and leaving them free let the operating point fire a slice.

* clock present, settling done
.ic v(xmacro.xphase.watch_hi)=0 v(xmacro.xphase.watch_lo)=0
+ v(xmacro.xphase.done)={vdd} v(xmacro.xphase.done_bar)=0

* phase counter
.ic v(xmacro.xphase.s0)=0 v(xmacro.xphase.s1)=0
+ v(xmacro.xphase.s2)={vdd} v(xmacro.xphase.s3)={vdd}

* Inner nets of detector_core carry the flat names of its extraction
* (xcomp0_q for xcomp0.q), which is what the sign-off simulates. A run of the
* schematic stops at these lines, because its nets are named xcomp0.q.

* decision latches cleared
.ic v(xmacro.xdetector.xcomp0_q)={vdd} v(xmacro.xdetector.xcomp0_qb)=0 v(xmacro.xdetector.xcomp1_q)={vdd} v(xmacro.xdetector.xcomp1_qb)=0
+ v(xmacro.xdetector.xcomp2_q)={vdd} v(xmacro.xdetector.xcomp2_qb)=0 v(xmacro.xdetector.xcomp3_q)={vdd} v(xmacro.xdetector.xcomp3_qb)=0
.ic v(xmacro.xclamp.xcomp0.q)={vdd} v(xmacro.xclamp.xcomp0.qb)=0 v(xmacro.xclamp.xcomp1.q)={vdd} v(xmacro.xclamp.xcomp1.qb)=0
+ v(xmacro.xclamp.xcomp2.q)={vdd} v(xmacro.xclamp.xcomp2.qb)=0 v(xmacro.xclamp.xcomp3.q)={vdd} v(xmacro.xclamp.xcomp3.qb)=0

* level shifters off, HIGHB is the driver input FIREB
.ic v(xmacro.xdetector.xshift0_high)=0 v(xmacro.fireb0)={vddh} v(xmacro.xdetector.xshift1_high)=0 v(xmacro.fireb1)={vddh}
+ v(xmacro.xdetector.xshift2_high)=0 v(xmacro.fireb2)={vddh} v(xmacro.xdetector.xshift3_high)=0 v(xmacro.fireb3)={vddh}


* comparators on PH2 and PH3 precharged
.ic v(xmacro.xdetector.xcomp2_latp)={vdd} v(xmacro.xdetector.xcomp2_latm)={vdd} v(xmacro.xdetector.xcomp2_dip)={vdd} v(xmacro.xdetector.xcomp2_dim)={vdd}
+ v(xmacro.xdetector.xcomp3_latp)={vdd} v(xmacro.xdetector.xcomp3_latm)={vdd} v(xmacro.xdetector.xcomp3_dip)={vdd} v(xmacro.xdetector.xcomp3_dim)={vdd}
.ic v(xmacro.xclamp.xcomp2.latp)={vdd} v(xmacro.xclamp.xcomp2.latm)={vdd} v(xmacro.xclamp.xcomp2.dip)={vdd} v(xmacro.xclamp.xcomp2.dim)={vdd}
+ v(xmacro.xclamp.xcomp3.latp)={vdd} v(xmacro.xclamp.xcomp3.latm)={vdd} v(xmacro.xclamp.xcomp3.dip)={vdd} v(xmacro.xclamp.xcomp3.dim)={vdd}
