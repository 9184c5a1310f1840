* trapezoid of benches/package.inc run without its measurements
* A log with no measured values must not pass for one with them.
.include benches/package.inc
Bclock tclock 0 V = trapezoid(time, 0.25n, 0.5n, 30p, 0.22n)
Rclock tclock 0 1k
.tran 1p 2n
.control
run
.endc
.end
