.subckt capbank node b0 b1 b2 vss
* binary units to the ring node
xc0 node bot0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit; smaller bank keeps the gain spread within budget
xc1a node bot1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ two units
xc1b node bot1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2a node bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ four units
xc2b node bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2c node bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2d node bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* switches scaled with the units
xms0 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small off-state junction
xms1 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice unit
xms2 bot2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times unit
.ends capbank
