* comparator trip point at code 8 from a quiet history
.include benches/comparator.inc

.option method=gear reltol=1e-4
.param vdd=1.2 vddh=3.3

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
.control
* Loop state is kept in shell variables, because each analysis opens a new
* plot and vectors made with let stay behind in the old one. The search
* spans 30 mV either side, because a sample beyond 12 mV was seen.
let bound = -30e-3
set low = "$&bound"
set seen_no = "$&bound"
let bound = 30e-3
set high = "$&bound"
set seen_yes = "$&bound"
set trial = 0
while $trial < 10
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

let offset_mv = ($seen_yes + $seen_no)/2*1e3
echo "offset_mv = $&offset_mv"
.endc

.end
