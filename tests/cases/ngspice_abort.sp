* ------------------------------------------------------------------
* ngspice_abort.sp   transient that stops early, for the log checks
* ------------------------------------------------------------------
* ngspice_abort.log is this deck's log, written by
* ngspice -b ngspice_abort.sp > ngspice_abort.log 2>&1
* The current source flips sign as node 1 crosses 0.5 V, so no time step
* converges after the first input edge and the table ends near 1 ns.

v1 in 0 pulse(0 1 1n 1p 1p 1n 2n)
b1 1 0 i = (v(in) - 0.5) * 1e6 * (v(1) > 0.5 ? 1 : -1)
c1 1 0 1f
r1 1 0 1e3

.control
set num_threads=1
tran 1p 10n
wrdata ngspice_abort.txt v(1)
.endc
.end
