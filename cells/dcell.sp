.subckt dcell inp inn sinp sinn outp outn vctrl vreg vss
* primary input pair
xmin1 outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ low vt, pulls down against the wider loads
xmin2 outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ low vt, pulls down against the wider loads

* secondary pull-ups, one stage early
xmsec1 outp sinn vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weaker than primary pull-down
xmsec2 outn sinp vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weaker than primary pull-down

* crossing strength set by vctrl
xmnx1 outp outn tailp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide so the tail limits; gain at high vctrl
xmnx2 outn outp tailn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide so the tail limits; gain at high vctrl
xmnt1 tailp vctrl vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ standard vt flattens the band's curve; sets gain at high vctrl
xmnt2 tailn vctrl vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ standard vt flattens the band's curve; sets gain at high vctrl

* load resistance set by vctrl
xmpl1 outp vctrl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low vt, on up to 1.2 v; wide for band 0 at ss with the larger bank
xmpl2 outn vctrl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low vt, on up to 1.2 v; wide for band 0 at ss with the larger bank

* cross-coupled loads
xmpx1 outp outn vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ differential mode
xmpx2 outn outp vreg vreg sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ differential mode

* always-on loads
xmpo1 outp vss vreg vreg sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ carries high vctrl
xmpo2 outn vss vreg vreg sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ carries high vctrl
.ends dcell
