.subckt injmux fbp fbn sfbp sfbn refp refn srefp srefn sel outp outn soutp soutn vreg vss
* select complement
xmselp selb sel vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives sixteen gates, about 40 ff
xmseln selb sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives sixteen gates, about 40 ff

* each input node takes two pass gates of one type side by side, so they share that diffusion
* and each carries half of its area and perimeter; the drawn cell must merge them the same way

* primary feedback
xmfpn fbp selb outp vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ low vt, conducts at mid swing
xmfpp fbp sel outp vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ low vt, conducts at mid swing
xmfnn fbn selb outn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ low vt, conducts at mid swing
xmfnp fbn sel outn vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ low vt, conducts at mid swing

* secondary feedback
xmspn sfbp selb soutp vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ low vt, matches primary
xmspp sfbp sel soutp vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ low vt, matches primary
xmsnn sfbn selb soutn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ low vt, matches primary
xmsnp sfbn sel soutn vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ low vt, matches primary

* reference to both pairs, the secondary pair from the early copy
xmrpn refp sel outp vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ low vt, matches feedback
xmrpp refp selb outp vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ low vt, matches feedback
xmrnn refn sel outn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ low vt, matches feedback
xmrnp refn selb outn vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ low vt, matches feedback
xmrspn srefp sel soutp vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ low vt, matches feedback
xmrspp srefp selb soutp vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ low vt, matches feedback
xmrsnn srefn sel soutn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ low vt, matches feedback
xmrsnp srefn selb soutn vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ low vt, matches feedback

* dummy loads: while sel is high the feedback takes a copy of the cell's inputs, and while sel
* is low the reference holds that copy, so it meets the feedback at the feedback's own level.
* These pass gates switch in opposite phase to their partners above, whose gate kicks they cancel.
xmdpn fbp sel dp vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ matches xmfpn
xmdpp fbp selb dp vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ matches xmfpp
xmdnn fbn sel dn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ matches xmfnn
xmdnp fbn selb dn vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ matches xmfnp
xmdspn sfbp sel dsp vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ matches xmspn
xmdspp sfbp selb dsp vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ matches xmspp
xmdsnn sfbn sel dsn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ matches xmsnn
xmdsnp sfbn selb dsn vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ matches xmsnp
xmdrpn refp selb dp vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ matches xmrpn
xmdrpp refp sel dp vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ matches xmrpp
xmdrnn refn selb dn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ matches xmrnn
xmdrnp refn sel dn vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ matches xmrnp
xmdrspn srefp selb dsp vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ matches xmrspn
xmdrspp srefp sel dsp vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ matches xmrspp
xmdrsnn srefn selb dsn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78 $ matches xmrsnn
xmdrsnp srefn sel dsn vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ matches xmrsnp

* copies of the cell's input gates; they must follow the sizes in dcell
xmlp vss dp vss vss sky130_fd_pr__nfet_01v8_lvt w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ copies xmin2 of dcell
xmln vss dn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ copies xmin2 of dcell
xmlsp vreg dsp vreg vreg sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copies xmsec2 of dcell
xmlsn vreg dsn vreg vreg sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copies xmsec2 of dcell
.ends injmux
