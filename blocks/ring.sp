.subckt ring refp refn srefp srefn sel b0 b1 b2 vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 out1_p out4_n out4_p vreg vss
* stage k drives outk_p/outk_n; each stage's primary input is the stage before,
* its secondary input the stage two back, with the crossing at the wrap.
* mux feedback node: out4_n/out4_p, which feeds stage one's primary input as fbp/fbn,
* so injection on a rising refp replaces the rising edge of out4_n.

* stage one, injection
xmux1 out4_n out4_p out3_n out3_p refp refn srefp srefn sel in1_p in1_n sin1_p sin1_n vreg vss injmux
xcell1 in1_p in1_n sin1_p sin1_n out1_p out1_n vctrl vreg vss dcell

* stages two to four, dummy muxes
* dummy reference inputs sit at vss, a quiet level like the idle reference, so the
* open gates load each ring node as in stage one and no reference edge reaches them.
xmux2 out1_p out1_n out4_n out4_p vss vss vss vss vss in2_p in2_n sin2_p sin2_n vreg vss injmux
xcell2 in2_p in2_n sin2_p sin2_n out2_p out2_n vctrl vreg vss dcell
xmux3 out2_p out2_n out1_p out1_n vss vss vss vss vss in3_p in3_n sin3_p sin3_n vreg vss injmux
xcell3 in3_p in3_n sin3_p sin3_n out3_p out3_n vctrl vreg vss dcell
xmux4 out3_p out3_n out2_p out2_n vss vss vss vss vss in4_p in4_n sin4_p sin4_n vreg vss injmux
xcell4 in4_p in4_n sin4_p sin4_n out4_p out4_n vctrl vreg vss dcell

* band capacitors
xbank1p out1_p b0 b1 b2 vss capbank
xbank1n out1_n b0 b1 b2 vss capbank
xbank2p out2_p b0 b1 b2 vss capbank
xbank2n out2_n b0 b1 b2 vss capbank
xbank3p out3_p b0 b1 b2 vss capbank
xbank3n out3_n b0 b1 b2 vss capbank
xbank4p out4_p b0 b1 b2 vss capbank
xbank4n out4_n b0 b1 b2 vss capbank

* the counter's start input takes out1_p (port start, a minimum nfet and pfet whose sources and
* drains sit low while the ring runs); out1_n carries the same two gates. The analog top's
* differential sampler takes out4_n and out4_p alike, so no other node needs a sense load.
xmstartn1n vss out1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xmnholdb of tspc_counter
xmstartp1n vss out1_n vss vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xmpholdc of tspc_counter

* taps, phK lags ph0 by K/8 of a period
xtap0 out4_n out4_p ph0 vreg vss tapbuf
xtap1 out1_p out1_n ph1 vreg vss tapbuf
xtap2 out2_p out2_n ph2 vreg vss tapbuf
xtap3 out3_p out3_n ph3 vreg vss tapbuf
xtap4 out4_p out4_n ph4 vreg vss tapbuf
xtap5 out1_n out1_p ph5 vreg vss tapbuf
xtap6 out2_n out2_p ph6 vreg vss tapbuf
xtap7 out3_n out3_p ph7 vreg vss tapbuf

* routes between the drawn cells, from the floor plan: 81 um a node of channel, tile and tap
* runs, and 5 um from each mux output to its cell; the wire inside each cell is extracted
cw_out1_p out1_p vss 16.2f $ 81 um at 0.2 ff/um
cw_out1_n out1_n vss 16.2f $ 81 um at 0.2 ff/um
cw_out2_p out2_p vss 16.2f $ 81 um at 0.2 ff/um
cw_out2_n out2_n vss 16.2f $ 81 um at 0.2 ff/um
cw_out3_p out3_p vss 16.2f $ 81 um at 0.2 ff/um
cw_out3_n out3_n vss 16.2f $ 81 um at 0.2 ff/um
cw_out4_p out4_p vss 16.2f $ 81 um at 0.2 ff/um
cw_out4_n out4_n vss 16.2f $ 81 um at 0.2 ff/um
cw_in1_p in1_p vss 1f $ 5 um at 0.2 ff/um
cw_in1_n in1_n vss 1f $ 5 um at 0.2 ff/um
cw_sin1_p sin1_p vss 1f $ 5 um at 0.2 ff/um
cw_sin1_n sin1_n vss 1f $ 5 um at 0.2 ff/um
cw_in2_p in2_p vss 1f $ 5 um at 0.2 ff/um
cw_in2_n in2_n vss 1f $ 5 um at 0.2 ff/um
cw_sin2_p sin2_p vss 1f $ 5 um at 0.2 ff/um
cw_sin2_n sin2_n vss 1f $ 5 um at 0.2 ff/um
cw_in3_p in3_p vss 1f $ 5 um at 0.2 ff/um
cw_in3_n in3_n vss 1f $ 5 um at 0.2 ff/um
cw_sin3_p sin3_p vss 1f $ 5 um at 0.2 ff/um
cw_sin3_n sin3_n vss 1f $ 5 um at 0.2 ff/um
cw_in4_p in4_p vss 1f $ 5 um at 0.2 ff/um
cw_in4_n in4_n vss 1f $ 5 um at 0.2 ff/um
cw_sin4_p sin4_p vss 1f $ 5 um at 0.2 ff/um
cw_sin4_n sin4_n vss 1f $ 5 um at 0.2 ff/um
.ends ring
