.subckt refbuf ref_in refp refn srefp srefn vctrl b0 b1 b2 vreg vss
* receiver, the vdd18 swing reaches its gates only
xrxp ref_bar ref_in vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the 50 ohm line
xrxn ref_bar ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the 50 ohm line
* drive_p chain, pass gate in place of one inverter
xptp ref_bar vss p0 vreg sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ matches the first drive_n inverter
xptn ref_bar vreg p0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the first drive_n inverter
xp1p p1 p0 vreg vreg sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ taper of three
xp1n p1 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ taper of three
xp2p p2 p1 vreg vreg sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ taper of three
xp2n p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ taper of three
xp3p drive_p p2 vreg vreg sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ replica input in 30 ps
xp3n drive_p p2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ replica input in 30 ps
* drive_n chain
xn1p n1 ref_bar vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same drive as the pass gate
xn1n n1 ref_bar vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same drive as the pass gate
xn2p n2 n1 vreg vreg sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ taper of three
xn2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ taper of three
xn3p n3 n2 vreg vreg sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ taper of three
xn3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ taper of three
xn4p drive_n n3 vreg vreg sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ replica input in 30 ps
xn4n drive_n n3 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ replica input in 30 ps
* weak cross-coupled pairs align the crossings
xxa1p n2 p1 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the stage
xxa1n n2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a quarter of the stage
xxb1p p1 n2 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the stage
xxb1n p1 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a quarter of the stage
xxa2p n3 p2 vreg vreg sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ a quarter of the stage
xxa2n n3 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ a quarter of the stage
xxb2p p2 n3 vreg vreg sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ a quarter of the stage
xxb2n p2 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ a quarter of the stage
* two replica ring stages with the ring's bank load. The second one takes a ring edge on both
* pairs at once, which lengthens its delay by about the advance it loses, so srefp leads refp by
* about one ring stage delay
xearly drive_p drive_n p1 n2 srefp srefn vctrl vreg vss dcell
xbankearlyp srefp b0 b1 b2 vss capbank
xbankearlyn srefn b0 b1 b2 vss capbank
xlate srefp srefn srefp srefn refp refn vctrl vreg vss dcell
xbanklatep refp b0 b1 b2 vss capbank
xbanklaten refn b0 b1 b2 vss capbank
cw_drive_p drive_p vss 3f $ wire estimate
cw_drive_n drive_n vss 3f $ wire estimate
cw_refp refp vss 5f $ wire estimate
cw_refn refn vss 5f $ wire estimate
cw_srefp srefp vss 5f $ wire estimate
cw_srefn srefn vss 5f $ wire estimate
.ends
