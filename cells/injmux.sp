.subckt injmux fbp fbn sfbp sfbn refp refn srefp srefn sel outp outn soutp soutn vreg vss
* select complement
xmselp selb sel vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight gates, about 20 ff
xmseln selb sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight gates, about 20 ff

* primary feedback
xmfpn fbp selb outp vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ low vt, conducts at mid swing
xmfpp fbp sel outp vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low vt, conducts at mid swing
xmfnn fbn selb outn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ low vt, conducts at mid swing
xmfnp fbn sel outn vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low vt, conducts at mid swing

* secondary feedback
xmspn sfbp selb soutp vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ low vt, matches primary
xmspp sfbp sel soutp vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low vt, matches primary
xmsnn sfbn selb soutn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ low vt, matches primary
xmsnp sfbn sel soutn vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low vt, matches primary

* reference to both pairs, the secondary pair from the early copy
xmrpn refp sel outp vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ low vt, matches feedback
xmrpp refp selb outp vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low vt, matches feedback
xmrnn refn sel outn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ low vt, matches feedback
xmrnp refn selb outn vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low vt, matches feedback
xmrspn srefp sel soutp vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ low vt, matches feedback
xmrspp srefp selb soutp vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low vt, matches feedback
xmrsnn srefn sel soutn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ low vt, matches feedback
xmrsnp srefn selb soutn vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low vt, matches feedback

cw_outp outp vss 0.5f $ wire estimate
cw_outn outn vss 0.5f $ wire estimate
cw_soutp soutp vss 0.5f $ wire estimate
cw_soutn soutn vss 0.5f $ wire estimate
.ends injmux
