.subckt bias en ibias_cp ibias_ldo vmid vdd18 vss

* enable inverter
xmpinv enb en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xmninv enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size

* beta multiplier, k = 4
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode
xmn2a pgate nbias rsource vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 1 of 4
xmn2b pgate nbias rsource vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of 4
xmn2c pgate nbias rsource vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 3 of 4
xmn2d pgate nbias rsource vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 4 of 4
xrs rsource vss vss sky130_fd_pr__res_high_po w=1 l=26 $ sets 10 ua
xmp1 nbias pgate vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom
xmp2 pgate pgate vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to mp1

* start-up, quiet once nbias is up
xmpst start enb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xmnsense start nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers pull-up
xmnstoff start enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hold low when off
xmnkick pgate start nbias vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ start-up injector

* power-down clamps
xmpoff pgate en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos gates high
xmnoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos gates low

* output sinks, 10 uA each
xmncp ibias_cp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
xmnldo ibias_ldo nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror

* vmid divider, 5 of 12 equal segments
xmpdiv divtop enb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low drop switch
xr1 divtop d1 vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 k segment
xr2 d1 d2 vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 k segment
xr3 d2 d3 vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 k segment
xr4 d3 d4 vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 k segment
xr5 d4 d5 vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 k segment
xr6 d5 d6 vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 k segment
xr7 d6 vmid vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 k segment
xr8 vmid d8 vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 k segment
xr9 d8 d9 vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 k segment
xr10 d9 d10 vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 k segment
xr11 d10 d11 vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 k segment
xr12 d11 vss vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 k segment
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=44 l=45 $ about 4 pf decoupling

cw_ibias_cp ibias_cp vss 10f $ wire estimate
cw_ibias_ldo ibias_ldo vss 20f $ wire estimate
cw_vmid vmid vss 10f $ wire estimate
.ends bias
