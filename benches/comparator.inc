* ---------------------------------------------------------------------------
* comparator.inc    one comparator on the divider taps, with its loads
* ---------------------------------------------------------------------------
.include benches/package.inc
.include cells/comparator.sp

* ---------------------------------------------------------------------------
* Trial
* ---------------------------------------------------------------------------
* A trial runs four cycles and the deck reads the decision of the fourth.
* d1 to d4 are INP - INM at the four sampling edges. The first three set
* the history, after pattern:
*   0  15 mV on the "no" side, as on a quiet rail
*   1  3 mV either side of the test level, yes, no, yes
*   2  6 mV either side of the test level, no, yes, no, then yes
.param supply={vdd} code=8 pattern=0 dtest=0
.param far=15m near=3m overdrive=6m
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
* The lead's far end carries the input steps, as a rail movement would, so
* the slow tap resistances need not settle. Each step comes 0.7 ns after a
* sampling edge, once the decision is made.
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
Cphase clk 0 30f  $ the other comparator on the phase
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

