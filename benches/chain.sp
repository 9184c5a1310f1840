* decision to switch gate through the level shifter and gate driver
.include cells/comparator.sp
.include cells/level_shifter.sp
.include benches/package.inc

.param vdd=1.2 vddh=3.3
.param low_rail=1.0
* Without a 1 Tohm shunt on every node the operating point found a singular
* matrix at ss, -40 C with VDD at 1.26 V and VDDH at 3.0 V. At ff, -40 C with
* slow passives KLU still found one in the slice's resistor, where Sparse
* converges; a 1 Gohm shunt instead slowed the driver at ss_hot by 3 ps.
.option reltol=1e-4 rshunt=1e12 sparse

* ---------------------------------------------------------------------------
* One channel: comparator, level shifter, gate driver and slice
* ---------------------------------------------------------------------------
* The comparator outputs reach the shifter through zero-volt sources, whose
* charge on the rising edges gives the shifter's input capacitance.
.subckt channel VDD VSS VDDH CASG BANK_VDDH PH CLR ARM REF FAST_UV
Xcode    t0 t1 t2 t3 VDD VSS code_pins code=8
Xcomp    VDD VSS PH REF FAST_UV CLR t0 t1 t2 t3 decide decideb comparator
Xbuf     uv decide VDD VSS sg13g2_buf_2
Cuv      uv VSS 50f
Xwdec    decide  VSS cparasitic c=3f
Xwdecb   decideb VSS cparasitic c=3f
Vin      decide  in  0
Vinb     decideb inb 0
Xshift   VDD VSS VDDH CASG ARM in inb fireb level_shifter
Xdriver  VDDH VSS fireb gn gp gate_driver
Xslice   VDD VSS BANK_VDDH gn gp bank_slice
.ends channel

* a shifter, driver and slice with fixed inputs
* Each takes VDDH from its own source, so the idle one's current is the
* leakage of one shifter and driver.
.subckt quiet_channel VDD VSS VDDH CASG ARM IN INB
Xshift   VDD VSS VDDH CASG ARM IN INB fireb level_shifter
Xdriver  VDDH VSS fireb gn gp gate_driver
Xslice   VDD VSS VDDH gn gp bank_slice
.ends quiet_channel

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vlow     vdd_low  0  {low_rail}
Vhigh    vddh     0  {vddh}
Vbank    bank     0  {vddh}
Vbias_h  vddh_b   0  {vddh}

* ---------------------------------------------------------------------------
* Decisions
* ---------------------------------------------------------------------------
* The latch is cleared until 1 ns. FAST_UV stands 60 mV below REF for the
* sampling edge at 5.5 ns alone, so the release comes at the next edge of
* the same phase, 2 ns after the decision, the shortest that can occur. The
* clock then stops so that the quiet part of the run is cheap.
Vphase   phase_in 0  pwl(0 0 1.5n 0 1.53n 1 2.5n 1 2.53n 0 3.5n 0 3.53n 1 4.5n 1 4.53n 0
+                       5.5n 0 5.53n 1 6.5n 1 6.53n 0 7.5n 0 7.53n 1 8.5n 1 8.53n 0)
Vclear   clear_in 0  pwl(0 1 1n 1 1.03n 0)
Vfast    fast_in  0  pwl(0 0.03 4n 0.03 4.1n -0.06 6n -0.06 6.1n 0.03)

* nominal rail
Bphase   ph_in    0  v = v(phase_in)*v(vdd)
Bclear   clr_in   0  v = v(clear_in)*v(vdd)
Xph      ph_in    ph     vdd  0  pin_driver
Xclr     clr_in   clr    vdd  0  pin_driver
Xarm     vdd      arm    vdd  0  pin_driver
Vref     ref_in   0  {0.3244*vdd}
Bfast    uv_in    0  v = 0.3244*v(vdd) + v(fast_in)
Rref     ref_in   ref     1k
Rfast    uv_in    fast_uv 1k
Cref     ref      0  1p
Cfast    fast_uv  0  0.2p
* Both channels share one cascode bias, as the four of detector_core do. It
* has a VDDH source of its own, so its current is measured apart.
Xbias    vddh_b 0 casg cascode_bias
Xnominal vdd 0 vddh casg bank ph clr arm ref fast_uv channel

* rail at low_rail
Bphase_l ph_in_l  0  v = v(phase_in)*v(vdd_low)
Bclear_l clr_in_l 0  v = v(clear_in)*v(vdd_low)
Xph_l    ph_in_l  ph_l   vdd_low  0  pin_driver
Xclr_l   clr_in_l clr_l  vdd_low  0  pin_driver
Xarm_l   vdd_low  arm_l  vdd_low  0  pin_driver
Bref_l   ref_in_l 0  v = 0.3244*v(vdd_low)
Bfast_l  uv_in_l  0  v = 0.3244*v(vdd_low) + v(fast_in)
Rref_l   ref_in_l ref_l     1k
Rfast_l  uv_in_l  fast_uv_l 1k
Cref_l   ref_l    0  1p
Cfast_l  fast_uv_l 0 0.2p
Xlow     vdd_low 0 vddh casg bank ph_l clr_l arm_l ref_l fast_uv_l channel

* ---------------------------------------------------------------------------
* Armed and idle
* ---------------------------------------------------------------------------
Vidle_h  vddh_i   0  {vddh}
Xidle    vdd 0 vddh_i casg arm inb_lo in_hi quiet_channel

* ---------------------------------------------------------------------------
* Quiet starts
* ---------------------------------------------------------------------------
* VDD absent while VDDH ramps in 1 ns and in 100 ns, and VDD present with
* ARM low and the inputs calling for a decision while VDDH ramps in 1 ns.
* Each has a cascode bias of its own that ramps with its VDDH.
Vfast_h  vddh_f   0  pwl(0 0 1n 0 2n {vddh})
Vslow_h  vddh_s   0  pwl(0 0 1n 0 101n {vddh})
Vdis_h   vddh_d   0  pwl(0 0 1n 0 2n {vddh})
Xfast_b  vddh_f 0 casg_f cascode_bias
Xfast_up 0   0 vddh_f casg_f 0 0 0 quiet_channel
Xslow_b  vddh_s 0 casg_s cascode_bias
Xslow_up 0   0 vddh_s casg_s 0 0 0 quiet_channel
Xin_hi   vdd      in_hi   vdd 0 pin_driver
Xinb_lo  0        inb_lo  vdd 0 pin_driver
Xdis_b   vddh_d 0 casg_d cascode_bias
Xdisarm  vdd 0 vddh_d casg_d 0 in_hi inb_lo quiet_channel

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.tran 0.1n 110n
.save v(casg) i(vbias_h) v(vdd) v(vdd_low) i(vidle_h) i(v.xnominal.vin) i(v.xnominal.vinb)
+ v(xnominal.decide) v(xnominal.fireb) v(xnominal.gn) v(xnominal.gp)
+ v(xlow.decide) v(xlow.fireb) v(xlow.gn) v(xlow.gp)
+ v(xnominal.xshift.lowb) v(xnominal.xshift.low) v(xlow.xshift.lowb) v(xlow.xshift.low)
+ v(xfast_up.gn) v(xslow_up.gn) v(xdisarm.gn)
+ v(xfast_up.xshift.lowb) v(xfast_up.xshift.low)

* decision to switch gate, nominal rail
.meas tran shift        trig v(xnominal.decide) val='vdd/2'   rise=1  targ v(xnominal.fireb) val='vddh/2' fall=1
.meas tran drive        trig v(xnominal.fireb)  val='vddh/2'  fall=1  targ v(xnominal.gn)    val='vddh/2' rise=1
.meas tran release      trig v(xnominal.decide) val='vdd/2'   fall=1  targ v(xnominal.gn)    val='vdd'    fall=1
.meas tran gp_lead      trig v(xnominal.gp)     val='0.9*vddh' rise=1 targ v(xnominal.gn)    val='vdd+0.5' rise=1
.meas tran gp_lag       trig v(xnominal.gn)     val='vdd+0.5' fall=1  targ v(xnominal.gp)    val='0.9*vddh' fall=1

* the same at low_rail
.meas tran shift_l      trig v(xlow.decide)     val='low_rail/2' rise=1 targ v(xlow.fireb)   val='vddh/2' fall=1
.meas tran drive_l      trig v(xlow.fireb)      val='vddh/2'  fall=1  targ v(xlow.gn)        val='vddh/2' rise=1
.meas tran release_l    trig v(xlow.decide)     val='low_rail/2' fall=1 targ v(xlow.gn)      val='low_rail' fall=1
.meas tran gp_lead_l    trig v(xlow.gp)         val='0.9*vddh' rise=1 targ v(xlow.gn)        val='low_rail+0.5' rise=1
.meas tran gp_lag_l     trig v(xlow.gn)         val='low_rail+0.5' fall=1 targ v(xlow.gp)    val='0.9*vddh' fall=1

* input charge on the rising edges
.meas tran q_in         integ i(v.xnominal.vin)  from=5.5n to=7.5n
.meas tran q_inb        integ i(v.xnominal.vinb) from=7.5n to=9.5n

* idle leakage of one shifter and driver, and of the bias
.meas tran idle_high    avg i(vidle_h) from=10n to=110n

* thin-oxide devices under the cascodes
.meas tran thin_a       max v(xnominal.xshift.lowb) from=0 to=110n
.meas tran thin_b       max v(xnominal.xshift.low)  from=0 to=110n
.meas tran thin_c       max v(xfast_up.xshift.lowb) from=0 to=110n
.meas tran thin_d       max v(xfast_up.xshift.low)  from=0 to=110n
.meas tran thin_e       max v(xlow.xshift.lowb)     from=0 to=110n
.meas tran thin_f       max v(xlow.xshift.low)      from=0 to=110n

* quiet starts
.meas tran peak_fast    max v(xfast_up.gn) from=0 to=110n
.meas tran peak_slow    max v(xslow_up.gn) from=0 to=110n
.meas tran peak_disarm  max v(xdisarm.gn)  from=0 to=110n

* cascode bias, shared by both channels
.meas tran casg_rest    find v(casg) at=5n
.meas tran casg_min     min v(casg) from=5n to=10n
.meas tran casg_max     max v(casg) from=5n to=10n
.meas tran bias_high    avg i(vbias_h) from=30n to=110n

* figures
.meas tran shift_ps         param='shift*1e12'
.meas tran drive_ps         param='drive*1e12'
.meas tran chain_ps         param='(shift+drive)*1e12'
.meas tran release_ps       param='release*1e12'
.meas tran gp_lead_ps       param='gp_lead*1e12'
.meas tran gp_lag_ps        param='gp_lag*1e12'
.meas tran shift_low_ps     param='shift_l*1e12'
.meas tran drive_low_ps     param='drive_l*1e12'
.meas tran chain_low_ps     param='(shift_l+drive_l)*1e12'
.meas tran release_low_ps   param='release_l*1e12'
.meas tran gp_lead_low_ps   param='gp_lead_l*1e12'
.meas tran gp_lag_low_ps    param='gp_lag_l*1e12'
.meas tran input_ff         param='max(q_in,q_inb)/vdd*1e15'
.meas tran vddh_leakage_ua  param='-4*idle_high*1e6'
.meas tran bias_current_ua  param='-bias_high*1e6'
.meas tran cascode_bias_v   param='casg_rest'
.meas tran bias_droop_mv    param='(casg_rest - casg_min)*1e3'
.meas tran bias_rise_mv     param='(casg_max - casg_rest)*1e3'
.meas tran thin_max_v       param='max(max(max(thin_a,thin_b),max(thin_c,thin_d)),max(thin_e,thin_f))'
.meas tran quiet_gn_peak_v  param='max(max(peak_fast,peak_slow),peak_disarm)'

.end
