.subckt dcell inp inn sinp sinn outp outn vctrl vreg vss
* primary input pair
xmin1 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ low vt, pulls down against the wider loads
xmin2 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ low vt, pulls down against the wider loads

* secondary pull-ups, one stage early
xmsec1 outp sinn vreg vreg sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ weaker than primary pull-down
xmsec2 outn sinp vreg vreg sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ weaker than primary pull-down

* crossing strength set by vctrl
xmnx1 outp outn tailp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide so the tail limits; gain at high vctrl
xmnx2 outn outp tailn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide so the tail limits; gain at high vctrl
xmnt1 tailp vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, gain from mid range
xmnt2 tailn vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, gain from mid range

* load resistance set by vctrl
xmpl1 outp vctrl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vt, on up to 1.2 v; speed at 0.3 v with the wire load
xmpl2 outn vctrl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vt, on up to 1.2 v; speed at 0.3 v with the wire load

* cross-coupled loads
xmpx1 outp outn vreg vreg sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ differential mode
xmpx2 outn outp vreg vreg sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ differential mode

* always-on loads
xmpo1 outp vss vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries high vctrl
xmpo2 outn vss vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries high vctrl
.ends dcell
