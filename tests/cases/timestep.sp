megavolt step into an lc tank with an ideal switch, stops on timestep too small
v1 in 0 pwl(0 0 1n 0 1.000000001n 1)
b1 out 0 v=v(in)>0.5 ? 1e6 : 0
l1 out a 1n
c1 a 0 1p
s1 a 0 a 0 sw
.model sw sw vt=0.5 vh=0.4 ron=1e-6 roff=1e12
.options maxord=2 reltol=1e-9 abstol=1e-18 vntol=1e-12 chgtol=1e-20
.tran 1p 5n
.end
