* wrdata and raw samples: an RC transient with a subcircuit node and an RC .ac sweep
v1 in 0 dc 0 sin(0 1 1meg) ac 1
r1 in mid 1k
x1 mid out half
c1 out 0 1n

.subckt half a b
r2 a n1 1
r3 n1 b 1
.ends half

.control
set wr_singlescale
set wr_vecnames
tran 20n 1u
wrdata tran_sample.dat v(in) v(out) x1.n1
set filetype=binary
write tran_sample.raw v(in) v(out) x1.n1
ac dec 5 1k 10meg
wrdata ac_sample.dat v(out) v(in)
.endc
.end
