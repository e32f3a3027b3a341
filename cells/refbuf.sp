.subckt refbuf ref_in refp refn srefp srefn vreg vss
* receiver, the vdd18 swing reaches its gates only
xrxp ref_bar ref_in vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the 50 ohm line
xrxn ref_bar ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the 50 ohm line
* refp chain, pass gate in place of one inverter
xptp ref_bar vss p0 vreg sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ matches the first refn inverter
xptn ref_bar vreg p0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the first refn inverter
xp1p p1 p0 vreg vreg sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ taper of three
xp1n p1 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ taper of three
xp2p p2 p1 vreg vreg sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ taper of three
xp2n p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ taper of three
xp3p refp p2 vreg vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mux pass gates in 50 ps
xp3n refp p2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mux pass gates in 50 ps
* refn chain
xn1p n1 ref_bar vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same drive as the pass gate
xn1n n1 ref_bar vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same drive as the pass gate
xn2p n2 n1 vreg vreg sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ taper of three
xn2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ taper of three
xn3p n3 n2 vreg vreg sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ taper of three
xn3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ taper of three
xn4p refn n3 vreg vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mux pass gates in 50 ps
xn4n refn n3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mux pass gates in 50 ps
* weak cross-coupled pairs align the crossings
xxa1p n2 p1 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the stage
xxa1n n2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a quarter of the stage
xxb1p p1 n2 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the stage
xxb1n p1 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a quarter of the stage
xxa2p n3 p2 vreg vreg sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ a quarter of the stage
xxa2n n3 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ a quarter of the stage
xxb2p p2 n3 vreg vreg sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ a quarter of the stage
xxb2n p2 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ a quarter of the stage
* copy for the secondary pair, to be moved one stage earlier
xs3p srefp p2 vreg vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the refp driver
xs3n srefp p2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the refp driver
xs4p srefn n3 vreg vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the refn driver
xs4n srefn n3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the refn driver
cw_refp refp vss 5f $ wire estimate
cw_refn refn vss 5f $ wire estimate
cw_srefp srefp vss 5f $ wire estimate
cw_srefn srefn vss 5f $ wire estimate
.ends
