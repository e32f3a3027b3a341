a deck on the corner files, which preamble() includes after this title
v1 supply 0 {vdd}
x1 supply 0 load
.tran 10p 1n
.end
