.subckt lfilter vctrl preset vmid vss
* loop capacitor, 6.2 pf in three units: sets the bandwidth with the pump at 1 to 8 mhz over
* every lock point, where 2 pf gave up to 21 mhz at ff
xcloop1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ one third of the loop capacitor
xcloop2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ one third of the loop capacitor
xcloop3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ one third of the loop capacitor

* preset switch, nmos alone passes vmid
xmnpreset vctrl preset vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long l, low leakage
.ends lfilter
