* comparator decision time, threshold memory, trim and power
.include benches/comparator.inc

.option method=gear reltol=1e-4
.param vdd=1.2 vddh=3.3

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
  set seen_no = "$&bound"
  let bound = span/2
  set high = "$&bound"
  set seen_yes = "$&bound"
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
