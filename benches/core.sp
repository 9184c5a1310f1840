* detector_core sampling edge to shifter node, each channel
.include benches/package.inc
.include cells/gate_driver.sp
.include cells/bank_slice.sp

.param vdd=1.2 vddh=3.3

* ---------------------------------------------------------------------------
* Supplies through the package
* ---------------------------------------------------------------------------
Vboard_a board_a  0      {vdd}
Vboard_h board_h  0      {vddh}
Xrail_a  board_a  vdd_a  package_rail
Xreturn  0        vss_a  package_rail
Xrail_h  board_h  vddh_a package_rail
Xdecap_a vdd_a    vss_a  die_decap units=280
Xdecap_h vddh_a   vss_a  die_decap units=1000

* ---------------------------------------------------------------------------
* Phases, clear and arm
* ---------------------------------------------------------------------------
* Four phases of a 2 ns cycle, each high for half of it and 0.5 ns after the
* one before, as phase_gen gives them. Each also carries the clamp
* comparator that shares its phase in the macro.
Vph0     ph0_in   vss_a  pulse(0 {vdd} 1.5n 30p 30p 0.97n 2n)
Vph1     ph1_in   vss_a  pulse(0 {vdd} 2.0n 30p 30p 0.97n 2n)
Vph2     ph2_in   vss_a  pulse(0 {vdd} 2.5n 30p 30p 0.97n 2n)
Vph3     ph3_in   vss_a  pulse(0 {vdd} 3.0n 30p 30p 0.97n 2n)
Xph0     ph0_in   ph0    vdd_a vss_a pin_driver
Xph1     ph1_in   ph1    vdd_a vss_a pin_driver
Xph2     ph2_in   ph2    vdd_a vss_a pin_driver
Xph3     ph3_in   ph3    vdd_a vss_a pin_driver
Cclamp0  ph0      vss_a  30f
Cclamp1  ph1      vss_a  30f
Cclamp2  ph2      vss_a  30f
Cclamp3  ph3      vss_a  30f

Vclear   clear_in vss_a  pwl(0 {vdd} 0.8n {vdd} 0.83n 0)
Xclear   clear_in clr    vdd_a vss_a pin_driver
Xarm     vdd_a    arm    vdd_a vss_a pin_driver

* ---------------------------------------------------------------------------
* Divider taps
* ---------------------------------------------------------------------------
* REF is the filtered tap and FAST_UV the fast tap with its lead capacitor.
* FAST_UV starts 12 mV above REF and falls to 10 mV of rail past the trip
* point (6.07 mV at the taps) 1 ns ahead of the timed channel's sampling
* edge, its third after 1.5 ns. The channels whose edges come sooner after
* the fall are timed in runs of their own.
.param settled=12m overdrive={0.607*10m} channel=0
.param fall={1.5n + 0.5n*channel + 4n - 1n}
Vref     ref_tap  vss_a  {0.597*vdd}
Rref     ref_tap  ref    13k
Cref     ref      vss_a  4p
Vuv      uv_tap   vss_a  {0.597*vdd + settled}
Ruv      uv_tap   fast_uv 3k
Clead    fast_uv  lead   14p
Vlead    lead     vss_a  pwl(0 0 {fall} 0 {fall + 50p} {-settled - overdrive})

* ---------------------------------------------------------------------------
* Core and its loads
* ---------------------------------------------------------------------------
Xcode0   t00 t01 t02 t03 vdd_a vss_a code_pins code=8
Xcode1   t10 t11 t12 t13 vdd_a vss_a code_pins code=8
Xcode2   t20 t21 t22 t23 vdd_a vss_a code_pins code=8
Xcode3   t30 t31 t32 t33 vdd_a vss_a code_pins code=8

Xcore    vdd_a vss_a vddh_a ph0 ph1 ph2 ph3 fast_uv ref clr arm
+ t00 t01 t02 t03 t10 t11 t12 t13 t20 t21 t22 t23 t30 t31 t32 t33
+ uv0 uv1 uv2 uv3 fireb0 fireb1 fireb2 fireb3 detector_core

Cuv0     uv0      vss_a  50f
Cuv1     uv1      vss_a  50f
Cuv2     uv2      vss_a  50f
Cuv3     uv3      vss_a  50f
Xdriver0 vddh_a vss_a fireb0 gn0 gp0 gate_driver
Xdriver1 vddh_a vss_a fireb1 gn1 gp1 gate_driver
Xdriver2 vddh_a vss_a fireb2 gn2 gp2 gate_driver
Xdriver3 vddh_a vss_a fireb3 gn3 gp3 gate_driver
Xslice0  vdd_a vss_a vddh_a gn0 gp0 bank_slice
Xslice1  vdd_a vss_a vddh_a gn1 gp1 bank_slice
Xslice2  vdd_a vss_a vddh_a gn2 gp2 bank_slice
Xslice3  vdd_a vss_a vddh_a gn3 gp3 bank_slice

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.save v(vdd_a) v(vss_a) v(vddh_a) v(ph0) v(ph1) v(ph2) v(ph3)
+ v(fireb0) v(fireb1) v(fireb2) v(fireb3)
.control
let delays = vector(4)
let channel = 0
while channel < 4
  alterparam channel = $&channel
  reset
  tran 10p 9n
  let rail = v(vdd_a) - v(vss_a)
  let high = v(vddh_a) - v(vss_a)
  meas tran rail_now find rail at=4n
  meas tran high_now find high at=4n
  let half_rail = rail_now/2
  let half_high = high_now/2
  if channel = 0
    let phase = v(ph0) - v(vss_a)
    let shifter = v(fireb0) - v(vss_a)
  end
  if channel = 1
    let phase = v(ph1) - v(vss_a)
    let shifter = v(fireb1) - v(vss_a)
  end
  if channel = 2
    let phase = v(ph2) - v(vss_a)
    let shifter = v(fireb2) - v(vss_a)
  end
  if channel = 3
    let phase = v(ph3) - v(vss_a)
    let shifter = v(fireb3) - v(vss_a)
  end
  meas tran edge when phase=$&half_rail rise=3
  meas tran fire when shifter=$&half_high fall=1 td=$&edge
  let delays[channel] = (fire - edge)*1e12
  let channel = channel + 1
end
let delay0 = delays[0]
let delay1 = delays[1]
let delay2 = delays[2]
let delay3 = delays[3]
let worst = vecmax(delays)
echo "delay0_ps = $&delay0"
echo "delay1_ps = $&delay1"
echo "delay2_ps = $&delay2"
echo "delay3_ps = $&delay3"
echo "delay_ps = $&worst"
.endc
