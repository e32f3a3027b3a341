rc filter in ac and noise
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.ac dec 10 1e6 1e10
.noise v(out) v1 dec 10 1e6 1e10
.end
