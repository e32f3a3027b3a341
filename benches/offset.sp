offset of detector, pump and sampler over a train of reference cycles
* the offset bench puts its operating point, reference, feedback placements, trim code and run length here
.param band=0 vlock=0.75
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2) - 2*floor(band/4)} bit2={floor(band/4)}

* rails
vsupply rail 0 {vring}
rsupply rail vreg 0.5
creg vreg 0 20p
vsupply18 rail18 0 {vdd}
rsupply18 rail18 vdd18 0.5
vhigh high 0 {vdd}

* reference from a 50 ohm source at the vdd18 swing (source vref from the bench)
rref ref_source ref_in 50
* band bits at the vdd18 level
vband0 band0_source 0 {bit0*vdd}
rband0 band0_source band0 100
vband1 band1_source 0 {bit1*vdd}
rband1 band1_source band1 100
vband2 band2_source 0 {bit2*vdd}
rband2 band2_source band2 100
xref ref_in refp refn srefp srefn cell_control band0 band1 band2 vreg 0 refbuf

* mux feedback node: stage four of the delay line, whose mux's inputs replay the out3 and out2
* pairs of a ring at the lock point (sources bfbp, bfbn, bsfbp and bsfbn from the bench), so that
* fbp and fbn carry a ring node's edge into a ring node's loads; each cycle's placement moves them
xfbmux fbsrc_p fbsrc_n sfbsrc_p sfbsrc_n 0 0 0 0 0 fbi_p fbi_n fbsi_p fbsi_n vreg 0 injmux
xfbcell fbi_p fbi_n fbsi_p fbsi_n fbp fbn cell_control vreg 0 dcell
cw_fbi_p fbi_p 0 1f
cw_fbi_n fbi_n 0 1f
cw_fbsi_p fbsi_p 0 1f
cw_fbsi_n fbsi_n 0 1f
xfbbankp fbp band0 band1 band2 0 capbank
xfbbankn fbn band0 band1 band2 0 capbank
* route as in the ring, and the secondary pair of the mux two stages on
cw_fbp fbp 0 16.2f
cw_fbn fbn 0 16.2f
xfbsec 0 0 fbp fbn 0 0 0 0 0 fbs_a fbs_b fbs_p fbs_n vreg 0 injmux
xfbsecp vreg fbs_p vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfbsecn vreg fbs_n vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_fbs_p fbs_p 0 1f
cw_fbs_n fbs_n 0 1f

* stage one's mux and cell, injecting: the next stage of refbuf and of the feedback node
vsel sel_source 0 {vring}
rsel sel_source sel 1k
vquiet quiet 0 0
vloud loud 0 {vring}
rsfbp quiet sfbp 1k
rsfbn loud sfbn 1k
xmux fbp fbn sfbp sfbn refp refn srefp srefn sel in_p in_n sin_p sin_n vreg 0 injmux
vcell cell_source 0 {vlock}
rcell cell_source cell_control 100
ccell cell_control 0 5p
xcell in_p in_n sin_p sin_n out_p out_n cell_control vreg 0 dcell
cout_p out_p 0 20f
cout_n out_n 0 20f

* tap buffers and detector as in the analog top; the feedback node's second tap buffer (ph4),
* which feeds the output buffer
xtapref refp refn reftap vreg 0 tapbuf
xtapfb fbp fbn fbtap vreg 0 tapbuf
xtapfb4 fbn fbp ph4 vreg 0 tapbuf
cph4 ph4 0 20f
* the counter's clock gates on fbtap (ph0), with sources and drains at the rails, and their copy on
* reftap as the analog top carries it
xmclkp vreg fbtap vreg vreg sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
xmclkn 0 fbtap 0 0 sky130_fd_pr__nfet_01v8 w=9.12 l=0.15 ad=2.645 as=2.645 pd=18.82 ps=18.82
xmclkdummyp vreg reftap vreg vreg sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
xmclkdummyn 0 reftap 0 0 sky130_fd_pr__nfet_01v8 w=9.12 l=0.15 ad=2.645 as=2.645 pd=18.82 ps=18.82
* detector enable (fbwin) rises at 0.5 ns, after the operating point, and stays high
vfbwin fbwin_source 0 pwl(0 0 0.5n 0 0.55n {vring})
rfbwin fbwin_source fbwin 1k
xpfd reftap fbtap fbwin up upb dn dnb vreg 0 pfd

* sampler on both pairs, as in the analog top
xsample refp refn fbp fbn early vreg 0 bbsampler
cearly early 0 3f

* pump crossed as in the analog top, its bias, vctrl held at the lock voltage
* trim bits (sources vt0 to vt4 from the bench)
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rcpen high cp_en 1k
rlow 0 acq_low 1k
xbias high ibias_cp ibias_ldo vmid vdd18 0 bias
xldoload ibias_ldo ibias_ldo vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cvmid vmid 0 1p
xpump dn dnb up upb cp_en t0 t1 t2 t3 t4 acq_low acq_low ibias_cp vctrl vdd18 0 cpump
vhold vctrl 0 {vlock}

.options method=trap
.save i(vhold) v(rail) v(rail18) v(ref_in) v(refp) v(refn) v(fbp) v(fbn) v(reftap) v(fbtap) v(early)
* cycles
.end
