.subckt bbsampler clk d early vreg vss
* edge paths into the pair, large devices for matching
xcip clk_bar clk vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ large for matching
xcin clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large for matching
xdip d_bar d vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ large for matching
xdin d_bar d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large for matching
xcrp clk_ramp clk_bar vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ large for matching
xcrn clk_ramp clk_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ large for matching
xdrp d_ramp d_bar vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ large for matching
xdrn d_ramp d_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ large for matching
* tail clock on its own input stage, dummy of it on the data side
xctp clk_tail_bar clk vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ equal load on both taps
xctn clk_tail_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ equal load on both taps
xdtp d_tail_bar d vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ equal load on both taps
xdtn d_tail_bar d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ equal load on both taps
xcsp clk_sense clk_tail_bar vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp edge at the tail
xcsn clk_sense clk_tail_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edge at the tail
xdsp d_dummy d_tail_bar vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the clock side
xdsn d_dummy d_tail_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the clock side
xdtail vss d_dummy vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail gate load
xdpre vreg d_dummy vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ precharge gate load
* sense amplifier, fires while both edges are still moving
xtail tail clk_sense vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast evaluation
xin1 side_a d_ramp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched pair
xin2 side_b clk_ramp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched pair
xcn1 sense_a sense_b side_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xcn2 sense_b sense_a side_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xcp1 sense_a sense_b vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xcp2 sense_b sense_a vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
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
