.subckt injmux fbp fbn sfbp sfbn refp refn srefp srefn sel outp outn soutp soutn vreg vss
* select complement
xmselp selb sel vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives sixteen gates, about 80 ff
xmseln selb sel vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives sixteen gates, about 80 ff

* each input node takes two pass gates of one type side by side, so they share that diffusion
* and each carries half of its area and perimeter; the drawn cell must merge them the same way

* primary feedback
xmfpn fbp selb outp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ low vt, conducts at mid swing
xmfpp fbp sel outp vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ low vt, conducts at mid swing
xmfnn fbn selb outn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ low vt, conducts at mid swing
xmfnp fbn sel outn vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ low vt, conducts at mid swing

* secondary feedback
xmspn sfbp selb soutp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ low vt, matches primary
xmspp sfbp sel soutp vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ low vt, matches primary
xmsnn sfbn selb soutn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ low vt, matches primary
xmsnp sfbn sel soutn vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ low vt, matches primary

* reference to both pairs, the secondary pair from the early copy
xmrpn refp sel outp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ low vt, matches feedback
xmrpp refp selb outp vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ low vt, matches feedback
xmrnn refn sel outn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ low vt, matches feedback
xmrnp refn selb outn vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ low vt, matches feedback
xmrspn srefp sel soutp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ low vt, matches feedback
xmrspp srefp selb soutp vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ low vt, matches feedback
xmrsnn srefn sel soutn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ low vt, matches feedback
xmrsnp srefn selb soutn vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ low vt, matches feedback

* dummy loads: while sel is high the feedback takes a copy of the cell's inputs, and while sel
* is low the reference holds that copy, so it meets the feedback at the feedback's own level.
* These pass gates switch in opposite phase to their partners above, whose gate kicks they cancel.
xmdpn fbp sel dp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ matches xmfpn
xmdpp fbp selb dp vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ matches xmfpp
xmdnn fbn sel dn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ matches xmfnn
xmdnp fbn selb dn vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ matches xmfnp
xmdspn sfbp sel dsp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ matches xmspn
xmdspp sfbp selb dsp vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ matches xmspp
xmdsnn sfbn sel dsn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ matches xmsnn
xmdsnp sfbn selb dsn vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ matches xmsnp
xmdrpn refp selb dp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ matches xmrpn
xmdrpp refp sel dp vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ matches xmrpp
xmdrnn refn selb dn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ matches xmrnn
xmdrnp refn sel dn vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ matches xmrnp
xmdrspn srefp selb dsp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ matches xmrspn
xmdrspp srefp sel dsp vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ matches xmrspp
xmdrsnn srefn selb dsn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.174 as=0.348 pd=1.49 ps=2.98 $ matches xmrsnn
xmdrsnp srefn sel dsn vreg sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ matches xmrsnp

* copies of the cell's input gates; they must follow the sizes in dcell
xmlp vss dp vss vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ copies xmin2 of dcell
xmln vss dn vss vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ copies xmin2 of dcell
xmlsp vreg dsp vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies xmsec2 of dcell
xmlsn vreg dsn vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies xmsec2 of dcell
.ends injmux
