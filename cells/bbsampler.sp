.subckt bbsampler refp refn fbp fbn early vreg vss
* the mux switches where fbp crosses fbn, so the pair compares the two differential signals:
* one side takes refn and fbp, the other refp and fbn, and the sides balance where
* refp - refn equals fbp - fbn while both pairs are still switching
* tail clock: one inverter on refn, with a strong low-threshold pfet so that it trips early on
* the falling refn. Its gate load also shapes refp and refn, and is sized so that the sampler,
* which decides after the crossing, balances the reference edge against a ring node's at zero skew.
* A copy on refp, its output idle, loads refp as refn.
xcp clk_sense refn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=9.5 l=0.35 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ low vt, trips early; load sets the null
xcn clk_sense refn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, high threshold
xcdp idle refp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=9.5 l=0.35 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ same load as the clock
xcdn idle refp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same load as the clock
* sense amplifier
xtail tail clk_sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast evaluation
xinfp side_a fbp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched quad, 8 ff on the node
xinrn side_a refn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched quad, 8 ff on the node
xinrp side_b refp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched quad, 8 ff on the node
xinfn side_b fbn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched quad, 8 ff on the node
xcn1 sense_a sense_b side_a vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regeneration
xcn2 sense_b sense_a side_b vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regeneration
xcp1 sense_a sense_b vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regeneration, matched
xcp2 sense_b sense_a vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regeneration, matched
* precharge while the clock is low
xpr1 sense_a clk_sense vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in the low phase
xpr2 sense_b clk_sense vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in the low phase
xpr3 side_a clk_sense vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in the low phase
xpr4 side_b clk_sense vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in the low phase
* equal buffers keep the latch state off the sense nodes
xbap set sense_a vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ equal loads on the sense nodes
xban set sense_a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ equal loads on the sense nodes
xbbp clear sense_b vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ equal loads on the sense nodes
xbbn clear sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ equal loads on the sense nodes
* set-reset latch holds the decision through precharge
xsrap1 sra_stack clear vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ small, holds the decision
xsrap2 held held_bar sra_stack vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ small, holds the decision
xsran1 held clear vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, holds the decision
xsran2 held held_bar vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, holds the decision
xsrbp1 srb_stack set vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ small, holds the decision
xsrbp2 held_bar held srb_stack vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ small, holds the decision
xsrbn1 held_bar set vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, holds the decision
xsrbn2 held_bar held vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, holds the decision
xleak held vreg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull toward early low at start-up
* output, with a matching dummy on the other latch node
xoutp early held_bar vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ logic input and wire
xoutn early held_bar vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ logic input and wire
xdummyp dummy held vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same load as the output
xdummyn dummy held vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same load as the output
cw_early early vss 2f $ wire estimate
.ends
