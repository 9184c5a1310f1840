* trapezoid of benches/package.inc against the pulse sources it replaces
* Run from the repository's root. Each pair should agree to within
* rounding; the last pair gives the function edge and width swapped, so it
* must differ.
.include benches/package.inc
.param vdd=1.14
Vclock  clock  0 pulse(0 {vdd} 0.25n 30p 30p 0.22n 0.5n)
Bclock  tclock 0 V = {vdd} * trapezoid(time, 0.25n, 0.5n, 30p, 0.22n)
Vphase  phase  0 pulse(0 {vdd} 1.5n 30p 30p 0.97n 2n)
Bphase  tphase 0 V = {vdd} * trapezoid(time, 1.5n, 2n, 30p, 0.97n)
Bswap   swap   0 V = {vdd} * trapezoid(time, 1.5n, 2n, 0.97n, 30p)
Rclock  clock  0 1k
Rtclock tclock 0 1k
Rphase  phase  0 1k
Rtphase tphase 0 1k
Rswap   swap   0 1k
.tran 1p 10n
.control
run
let clock_error = abs(v(clock) - v(tclock))
let phase_error = abs(v(phase) - v(tphase))
let swap_error = abs(v(phase) - v(swap))
meas tran clock_error max clock_error
meas tran phase_error max phase_error
meas tran swap_error max swap_error
meas tran clock_rise when v(tclock)=0.57 rise=3
meas tran clock_fall when v(tclock)=0.57 fall=3
meas tran phase_rise when v(tphase)=0.57 rise=2
meas tran phase_fall when v(tphase)=0.57 fall=2
.endc
.end
