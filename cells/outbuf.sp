.subckt outbuf in clk_out vreg vdd18 vss

* level shift: a vdd18 inverter driven from 0..vreg, whose pmos sees at most 0.32 v of gate drive
* when in is high and stays below its threshold, so no static current flows
xmlsp shifted in vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shifter pull-up
xmlsn shifted in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shifter pull-down

* tapered driver, ratio three
xmd1p stage1 shifted vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper stage 1
xmd1n stage1 shifted vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ taper stage 1
xmd2p stage2 stage1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ taper stage 2
xmd2n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper stage 2
xmd3p clk_out stage2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ output stage, 300 ff
xmd3n clk_out stage2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ output stage, 300 ff

cw_clk_out clk_out vss 5f $ wire estimate
.ends outbuf
