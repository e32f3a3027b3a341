.subckt lfilter vctrl preset vmid vss
* loop capacitor, 4.6 pf in three units: puts every lock point's bandwidth inside 1 to 8 mhz
* with the measured ring gains and pump; 6.2 pf left ss at 0.9 mhz, 2 pf gave 21 mhz at ff
xcloop1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ one third of the loop capacitor
xcloop2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ one third of the loop capacitor
xcloop3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ one third of the loop capacitor

* preset switch, nmos alone passes vmid
xmnpreset vctrl preset vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long l, low leakage
.ends lfilter
