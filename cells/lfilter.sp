.subckt lfilter vctrl preset vmid vss
xcloop vctrl vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pf loop capacitor

* preset switch, nmos alone passes vmid
xmnpreset vctrl preset vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long l, low leakage
.ends lfilter
