.subckt capbank node b0 b1 b2 vss
* binary units to the ring node
xc0 node bot0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ one unit; bank sets about 1.8 of range
xc1a node bot1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ two units
xc1b node bot1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc2a node bot2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ four units
xc2b node bot2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc2c node bot2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc2d node bot2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* switches scaled with the units
xms0 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ small off-state junction
xms1 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ twice unit
xms2 bot2 b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four times unit
.ends capbank
