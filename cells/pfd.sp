.subckt pfd ref fb en up upb dn dnb vreg vss
* up data node, precharged while ref is low and en is high
xuppa up_pre ref vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge well inside the window
xuppe up_data en_n up_pre vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge well inside the window
xupne up_data en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the data node low
* reset once both are set, stacks mirrored between the two sides
xupnr1 up_data dn_staten up_reset vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast reset pull-down
xupnr2 up_reset up_staten vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast reset pull-down
* up state, low while set, clock on top of the stack
xuppb up_state up_data vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast state rise on reset
xupnb1 up_state ref up_stack vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fast set from the tap
xupnb2 up_stack up_data vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fast set from the tap
* weak keeper, state floats while the clock is low
xupkeep up_state up_staten vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the stack
* up path, pass gate matches the inverter of the other path
xuptp up_state vss up_passed vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the inverter delay
xuptn up_state vreg up_passed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the inverter delay
xupd1p up up_passed vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shifter gate and wire
xupd1n up up_passed vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ shifter gate and wire
* upb path, two inverters
xupk1p up_staten up_state vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives a driver and the reset stacks
xupk1n up_staten up_state vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives a driver and the reset stacks
xupd2p upb up_staten vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shifter gate and wire
xupd2n upb up_staten vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ shifter gate and wire
* dn data node, precharged while fb is low and en is high
xdnpa dn_pre fb vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge well inside the window
xdnpe dn_data en_n dn_pre vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge well inside the window
xdnne dn_data en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the data node low
* reset once both are set, stacks mirrored between the two sides
xdnnr1 dn_data up_staten dn_reset vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast reset pull-down
xdnnr2 dn_reset dn_staten vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast reset pull-down
* dn state, low while set, clock on top of the stack
xdnpb dn_state dn_data vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast state rise on reset
xdnnb1 dn_state fb dn_stack vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fast set from the tap
xdnnb2 dn_stack dn_data vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fast set from the tap
* weak keeper, state floats while the clock is low
xdnkeep dn_state dn_staten vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the stack
* dn path, pass gate matches the inverter of the other path
xdntp dn_state vss dn_passed vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the inverter delay
xdntn dn_state vreg dn_passed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the inverter delay
xdnd1p dn dn_passed vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shifter gate and wire
xdnd1n dn dn_passed vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ shifter gate and wire
* dnb path, two inverters
xdnk1p dn_staten dn_state vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives a driver and the reset stacks
xdnk1n dn_staten dn_state vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives a driver and the reset stacks
xdnd2p dnb dn_staten vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shifter gate and wire
xdnd2n dnb dn_staten vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ shifter gate and wire
* en low holds both data nodes low
xenp en_n en vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four gates
xenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four gates
cw_up up vss 2f $ wire estimate
cw_upb upb vss 2f $ wire estimate
cw_dn dn vss 2f $ wire estimate
cw_dnb dnb vss 2f $ wire estimate
.ends
