.subckt capbank node b0 b1 b2 vss
* binary units to the ring node
xc0 node bot0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ one unit
xc1a node bot1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ two units
xc1b node bot1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xc2a node bot2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ four units
xc2b node bot2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xc2c node bot2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xc2d node bot2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* switches scaled with the units
xms0 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small off-state junction
xms1 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice unit
xms2 bot2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ four times unit
.ends capbank
