* divider ratios, current and reference filter
.include benches/package.inc

.param vdd=1.2 vddh=3.3 tstep=20n

* ---------------------------------------------------------------------------
* Rail 20 mV up at 20 ns, filter in circuit
* ---------------------------------------------------------------------------
Vboard_a  board_a 0     pwl(0 {vdd} {tstep} {vdd} {tstep+10n} {vdd+20m})
Xrail_a   board_a vdd_a package_rail
Xreturn_a 0       vss_a package_rail
Xdecap    vdd_a   vss_a die_decap units=100
Vsense    vdd_a   vdd_divider 0

Rclear    clr     vss_a 1k
Renable   vdd_a   en    1k
Rtrim     tm      vss_a 1k
Rvref     vref    vss_a 100k
Xdivider  vdd_divider vss_a clr en tm vref fast_uv fast_ov ref sense_divider

* comparator inputs, about 100 fF each, four on each tap and eight on REF
Cuv  fast_uv vss_a 400f
Cov  fast_ov vss_a 400f
Cref ref     vss_a 800f

.tran 50p 300n
.save v(vdd_a) v(vss_a) v(fast_uv) v(fast_ov) v(ref) i(vsense)

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
.control
run
let uv_tap = v(fast_uv) - v(vss_a)
let ov_tap = v(fast_ov) - v(vss_a)
let ref_tap = v(ref) - v(vss_a)
let rail = v(vdd_a) - v(vss_a)
meas tran current avg i(vsense) from=10n to=19n
meas tran uv avg uv_tap from=10n to=19n
meas tran ov avg ov_tap from=10n to=19n
meas tran ref_before avg ref_tap from=10n to=19n
meas tran rail_before avg rail from=10n to=19n
meas tran rail_after avg rail from=250n to=300n
let current_ua = current*1e6
let uv_step_pct = (1 - ref_before/uv)*100
let ov_step_pct = (ref_before/ov - 1)*100
let target = ref_before*(1 + 0.632*(rail_after/rail_before - 1))
meas tran ref_tau when ref_tap=$&target rise=1
let filter_tau_ns = (ref_tau - 25e-9)*1e9
echo "current_ua = $&current_ua"
echo "uv_step_pct = $&uv_step_pct"
echo "ov_step_pct = $&ov_step_pct"
echo "filter_tau_ns = $&filter_tau_ns"
.endc
