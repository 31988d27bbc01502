RC step for the raw-file reader test
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.tran 10n 5u
.control
run
write rc_step.raw v(out) v(in)
.endc
.end
