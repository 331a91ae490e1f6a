* rc charging from a 1 V step, tau 1 us
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 10n 10u 0 10n
write rc_step.raw v(out) v(in)
.endc
.end
