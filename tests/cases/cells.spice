.subckt load a vss
r1 a vss 1k
.ends
