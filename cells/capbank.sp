.subckt capbank node b0 b1 b2 vss
* binary units to the ring node
xc0 node bot0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ one unit
xc1a node bot1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ two units
xc1b node bot1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc2a node bot2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ four units
xc2b node bot2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc2c node bot2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc2d node bot2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* switches scaled with the units
xms0 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small off-state junction
xms1 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice unit
xms2 bot2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ four times unit
.ends capbank
