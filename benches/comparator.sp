* comparator decision time, threshold memory, trim and power
* ---------------------------------------------------------------------------
* comparator.sp    one comparator on divider-like taps
* ---------------------------------------------------------------------------
.include benches/package.inc
.include cells/comparator.sp

.option method=gear reltol=1e-4

.param vdd=1.2 vddh=3.3
.param supply={vdd} code=8 pattern=0 dtest=0
.param far=15m near=3m overdrive=6m

* Each trial runs four cycles and reads the decision of the fourth. The
* first three set the history:
*   pattern 0  far on the "no" side (quiet rail)
*   pattern 1  near the threshold, yes, no, yes (toggling)
*   pattern 2  alternating around dtest by the overdrive, fourth one yes
.param d1={pattern < 0.5 ? dtest - far : (pattern < 1.5 ? dtest + near : dtest - overdrive)}
.param d2={pattern < 0.5 ? dtest - far : (pattern < 1.5 ? dtest - near : dtest + overdrive)}
.param d3={pattern < 0.5 ? dtest - far : (pattern < 1.5 ? dtest + near : dtest - overdrive)}
.param d4={pattern < 1.5 ? dtest : dtest + overdrive}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdut   vdd_dut 0 {supply}
Vaux   vdd_aux 0 {supply}

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* REF as the filtered tap, FAST_UV as the fast tap with its lead capacitor.
* The lead's far end carries the cycle-by-cycle input steps, as a rail
* movement would, so the slow tap resistances need not settle.
Vref   ref_tap 0 {0.597*supply}
Rref   ref_tap inp 13k
Cref   inp     0   4p
Vuv    uv_tap  0 {0.597*supply - d1}
Ruv    uv_tap  inm 3k
Clead  inm     lead 14p
Vlead  lead    0 pwl(0 0 2.3n 0 2.35n {d1 - d2} 4.3n {d1 - d2} 4.35n {d1 - d3}
+                    6.3n {d1 - d3} 6.35n {d1 - d4}) ac 1

* ---------------------------------------------------------------------------
* Clock, clear and trim code
* ---------------------------------------------------------------------------
Vclock clock_in 0 pulse(0 {supply} 1.5n 30p 30p 0.97n 2n)
Xclock clock_in clk vdd_aux 0 pin_driver
Cphase clk 0 30f
Vclear clear_in 0 pwl(0 {supply} 0.8n {supply} 0.83n 0)
Xclear clear_in clr vdd_aux 0 pin_driver
Xcode  t0 t1 t2 t3 vdd_dut 0 code_pins code={code}

* ---------------------------------------------------------------------------
* Comparator and its next stages
* ---------------------------------------------------------------------------
Xdut   vdd_dut 0 clk inp inm clr t0 t1 t2 t3 out outb comparator
Cout   out  0 20f
Coutb  outb 0 20f
Xuv    uv out vdd_aux 0 sg13g2_buf_2
Cuv    uv   0 50f

.save v(clk) v(out) v(inp) v(inm) v(vdd_dut) i(Vdut) v(xdut.prep) v(xdut.prem)
.option noinit

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
.control
* Loop state is kept in shell variables, because each analysis opens a new
* plot and vectors made with let stay behind in the old one.
let span = 24e-3
set steps = 8
set case = 0
while $case < 4
  if $case = 0
    alterparam code = 8
    alterparam pattern = 0
  end
  if $case = 1
    alterparam code = 8
    alterparam pattern = 1
  end
  if $case = 2
    alterparam code = 0
    alterparam pattern = 0
  end
  if $case = 3
    alterparam code = 15
    alterparam pattern = 0
  end
  let bound = -span/2
  set low = "$&bound"
  let bound = span/2
  set high = "$&bound"
  set seen_yes = "$&bound"
  set seen_no = "$&bound"
  set trial = 0
  while $trial < $steps
    let middle = ($low + $high)/2
    alterparam dtest = $&middle
    reset
    tran 20p 8.7n
    meas tran rail_now find v(vdd_dut) at=1n
    let half = rail_now/2
    meas tran edge_now when v(clk)=$&half rise=4
    let read_at = edge_now + 0.9e-9
    meas tran out_now find v(out) at=$&read_at
    meas tran inp_now find v(inp) at=$&edge_now
    meas tran inm_now find v(inm) at=$&edge_now
    let seen = inp_now - inm_now
    if $case = 0
      if $trial = 0
        meas tran dut_current avg i(Vdut) from=3.6e-9 to=7.6e-9
        let power = -dut_current*rail_now*1e6
        set power_uw = "$&power"
      end
    end
    if out_now > half
      set high = "$&middle"
      set seen_yes = "$&seen"
    else
      set low = "$&middle"
      set seen_no = "$&seen"
    end
    let count = $trial + 1
    set trial = "$&count"
  end
  let threshold = ($seen_yes + $seen_no)/2
  let centre = ($low + $high)/2
  set threshold{$case} = "$&threshold"
  set centre{$case} = "$&centre"
  let count = $case + 1
  set case = "$&count"
end

let offset_mv = $threshold0*1e3
let history_mv = ($threshold1 - $threshold0)*1e3/0.607
let lsb_mv = ($threshold3 - $threshold2)*1e3/15/0.607
echo "offset_mv = $&offset_mv"
echo "history_mv = $&history_mv"
echo "trim_lsb_mv = $&lsb_mv"
echo "power_uw = $power_uw"

* ---------------------------------------------------------------------------
* Preamplifier gain and output time constant, latch in reset
* ---------------------------------------------------------------------------
alterparam code = 8
alterparam pattern = 0
alterparam dtest = 0
reset
ac dec 40 10e6 100e9
let response = mag((v(xdut.prep) - v(xdut.prem))/(v(inp) - v(inm)))
let gain = response[0]
let corner_level = gain/sqrt(2)
meas ac corner_frequency when response=$&corner_level fall=1
let tau_ps = 1e12/(2*pi*corner_frequency)
echo "preamp_gain = $&gain"
echo "preamp_tau_ps = $&tau_ps"

* ---------------------------------------------------------------------------
* Decision time, alternating 6 mV either side of the quiet trip point
* ---------------------------------------------------------------------------
* The second run holds the rail at 1.00 V, as during a droop.
alterparam code = 8
alterparam pattern = 2
alterparam dtest = $centre0
set run = 0
while $run < 2
  if $run = 1
    alterparam supply = 1.0
  end
  reset
  tran 20p 8.7n
  meas tran rail_now find v(vdd_dut) at=1n
  let half = rail_now/2
  meas tran edge_two when v(clk)=$&half rise=2
  meas tran edge_three when v(clk)=$&half rise=3
  meas tran edge_four when v(clk)=$&half rise=4
  meas tran rise_two when v(out)=$&half rise=1 from=$&edge_two
  meas tran fall_three when v(out)=$&half fall=1 from=$&edge_three
  meas tran rise_four when v(out)=$&half rise=1 from=$&edge_four
  let slowest = rise_two - edge_two
  if fall_three - edge_three > slowest
    let slowest = fall_three - edge_three
  end
  if rise_four - edge_four > slowest
    let slowest = rise_four - edge_four
  end
  let slowest_ps = slowest*1e12
  if $run = 0
    echo "decision_ps = $&slowest_ps"
  else
    echo "decision_low_rail_ps = $&slowest_ps"
  end
  let count = $run + 1
  set run = "$&count"
end
.endc

.end
