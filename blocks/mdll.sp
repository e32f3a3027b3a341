.subckt mdll ref_in clk_out early div b0 b1 b2 t0 t1 t2 t3 t4 nsel0 nsel1 align inj_en cp_en preset
+ acq_up acq_dn en vctrl ibias_ldo vreg vdd18 vss
* reference path
xref ref_in refp refn srefp srefn vctrl b0 b1 b2 vreg vss refbuf
xtapref refp refn reftap vreg vss tapbuf

* delay line
xring refp refn srefp srefn sel b0 b1 b2 vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 stage1 fbp fbn vreg vss ring
* counter clocked from ph0, sel opened by the early tap ph3 and closed by the late tap ph7, an
* eighth of a period before the feedback edge's own taps (ph4, ph0), so that at ss sel opens ahead
* of the secondary reference's edge
xcount ph0 ph3 ph7 stage1 nsel0 nsel1 align inj_en sel fbwin div vreg vss tspc_counter

* detector on the taps; sampler where the mux sees the edges (refp, refn against fbp, fbn),
* ahead of the tap buffers, so the trim search nulls their skew
xpfd reftap ph0 fbwin up upb dn dnb vreg vss pfd
* dummy load, idle: ph0 also clocks the counter (sixteen pfet gates, 10.08 um in all, and sixteen
* nfet gates, 9.12 um, all at l 0.15), so reftap carries a copy of them, with sources and drains
* at the rails, and the detector's two inputs stay equally loaded
xmclkdummyp vreg reftap vreg vreg sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
xmclkdummyn vss reftap vss vss sky130_fd_pr__nfet_01v8 w=9.12 l=0.15 ad=2.645 as=2.645 pd=18.82 ps=18.82
xsample refp refn fbp fbn early vreg vss bbsampler

* ring gain is negative: reference first (pfd up) discharges vctrl to speed the ring
xpump dn dnb up upb cp_en t0 t1 t2 t3 t4 acq_up acq_dn ibias_cp vctrl vdd18 vss cpump
xfilter vctrl preset vmid vss lfilter
xbias en ibias_cp ibias_ldo vmid vdd18 vss bias

xout ph4 clk_out vreg vdd18 vss outbuf
.ends mdll
