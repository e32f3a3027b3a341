.subckt tapbuf inp inn out vreg vss
* equal input inverters
xmipp xn inp vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ small ring load, outdrives the latch
xmipn xn inp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small ring load, outdrives the latch
xminp xp inn vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ small ring load, outdrives the latch
xminn xp inn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small ring load, outdrives the latch

* weak latch aligns the two edges; each device carries about a quarter of the input device
* it fights (nmos 26 ua against the input pmos's 104 ua, pmos 37 ua against the input nmos's
* 154 ua, at 1.5 v and half the rail across the drain)
xmlpp xn xp vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ quarter of the input nmos
xmlpn xn xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ quarter of the input pmos
xmlnp xp xn vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ quarter of the input nmos
xmlnn xp xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ quarter of the input pmos

* output driver
xmop out xn vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 ff fan-out
xmon out xn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 20 ff fan-out

* dummy driver keeps xp loaded as xn
xmdp dummy xp vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches output driver
xmdn dummy xp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches output driver

cw_out out vss 3f $ wire estimate
.ends tapbuf
