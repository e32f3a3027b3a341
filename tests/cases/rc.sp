rc step into 1 kohm and 1 pF, with a subcircuit and a resistive load
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
x1 out tap divider
rload in 0 1k
.subckt divider a y
r2 a inner 10k
r3 inner 0 10k
r4 inner y 1
.ends
.tran 10p 11n
.end
