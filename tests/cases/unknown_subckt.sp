instance of a subcircuit that does not exist
v1 in 0 1
x1 in out missing
.tran 10p 1n
.end
