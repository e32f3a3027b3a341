.subckt mdll ref_in clk_out early div b0 b1 b2 t0 t1 t2 t3 t4 nsel0 nsel1 align inj_en cp_en preset
+ acq_up acq_dn en vctrl ibias_ldo vreg vdd18 vss
* reference path
xref ref_in refp refn srefp srefn vctrl b0 b1 b2 vreg vss refbuf
xtapref refp refn reftap vreg vss tapbuf

* delay line
xring refp refn srefp srefn sel b0 b1 b2 vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 stage1 fbp fbn vreg vss ring
* counter clocked from ph1, sel opened by the early tap ph4 and closed by the late tap ph0
xcount ph1 ph4 ph0 stage1 nsel0 nsel1 align inj_en sel fbwin div vreg vss tspc_counter

* detector on the taps; sampler where the mux sees the edges (refp, refn against fbp, fbn),
* ahead of the tap buffers, so the trim search nulls their skew
xpfd reftap ph0 fbwin up upb dn dnb vreg vss pfd
* dummy load, idle: ph0 also drives the counter's late-tap gates (xmpsela, pfet 18 um, and
* xmnsela, nfet 4 um, both at l 0.15), so reftap carries a copy of the two gates, with sources
* and drains where the counter's sit outside the window (pfet at vreg, nfet at vss), and the
* detector's two inputs stay equally loaded
xmlatedummyp vreg reftap vreg vreg sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmlatedummyn vss reftap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsample refp refn fbp fbn early vreg vss bbsampler

* ring gain is negative: reference first (pfd up) discharges vctrl to speed the ring
xpump dn dnb up upb cp_en t0 t1 t2 t3 t4 acq_up acq_dn ibias_cp vctrl vdd18 vss cpump
xfilter vctrl preset vmid vss lfilter
xbias en ibias_cp ibias_ldo vmid vdd18 vss bias

xout ph4 clk_out vreg vdd18 vss outbuf
.ends mdll
