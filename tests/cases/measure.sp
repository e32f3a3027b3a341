a .meas line, which batch mode with a raw file does not run
v1 in 0 pwl(0 0 1n 1)
r1 in 0 1k
.tran 10p 2n
.meas tran crossing when v(in)=0.5 rise=1
.end
