.subckt ldo en ibias vreg vdd18 vss

* bias input and mirrors
xmbias ibias ibias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ibias diode, 10 ua
xmtail tail ibias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pair tail, 10 ua
xmload2 stage2 ibias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ second stage load, 20 ua

* error amplifier first stage, degenerated for slew range
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, holds tail against vdd18
xrs1 tail source1 vss sky130_fd_pr__res_high_po w=1 l=120 $ degeneration, 40 kohm
xrs2 tail source2 vss sky130_fd_pr__res_high_po w=1 l=120 $ degeneration, 40 kohm
xmin1 mirror feedback source1 source1 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input pair
xmin2 x vref source2 source2 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input pair
xmm1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xmm2 x mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output

* second stage and miller compensation
xmdrv stage2 x vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x mirror, 20 ua
xrz x zero vss sky130_fd_pr__res_high_po w=1 l=420 $ nulling resistor, lhp zero
xcc zero stage2 sky130_fd_pr__cap_mim_m3_1 w=43 l=43 $ miller capacitor, 3.7 pf, light-load margin on 2.3 nf

* current-mirror buffer, the pass gate follows vdd18 through the diode
xmbuf gate stage2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ buffer transconductor
xmdiode gate gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=6 ad=34.8 as=34.8 pd=243.48 ps=243.48 $ pass mirror 1:25, short like the pass

* pass device
xmpass1 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 5 ma in 0.21 v dropout, short for rejection
xmpass2 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 5 ma in 0.21 v dropout, short for rejection
xmpass3 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 5 ma in 0.21 v dropout, short for rejection

* feedback divider, 0.4 of vreg
xrf1 vreg f1 vss sky130_fd_pr__res_high_po w=1 l=200 $ divider unit
xrf2 f1 f2 vss sky130_fd_pr__res_high_po w=1 l=200 $ divider unit
xrf3 f2 feedback vss sky130_fd_pr__res_high_po w=1 l=200 $ divider unit
xrf4 feedback f4 vss sky130_fd_pr__res_high_po w=1 l=200 $ divider unit
xrf5 f4 vss vss sky130_fd_pr__res_high_po w=1 l=200 $ divider unit

xcf1 vreg feedback sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, compensated divider
xcf2 feedback vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pf, compensated divider

* reference bias: ota tail and a trickle into the ctat side from the 10 ua input
xmnbp nbias ibias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 ua to the nmos bias diode
xmnbd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos bias diode
xmbgtail bgtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference amplifier tail, 2 ua
xmtrickle1 trickle ibias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 25 to 90 na, stacked pair
xmtrickle2 ctat ibias trickle vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 25 to 90 na, stacked pair

* reference, current-mode bandgap: equal currents make ptat over r0 plus vbe over r1, summed in r3
* The resistors across both bipolar sides leave a state with the bipolars off in which the amplifier
* sees no difference; the trickle keeps the ctat side a few millivolts high there, so the loop climbs.
xmbgin1 bgmirror ptat bgtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vt for vbe inputs, long against dibl
xmbgin2 bggate ctat bgtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vt for vbe inputs, long against dibl
xmbgload1 bgmirror bgmirror vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ core density, low systematic offset
xmbgload2 bggate bgmirror vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ core density, low systematic offset
xcbg bggate vdd18 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, dominant pole, gate follows vdd18
xmbg1 ctat bggate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core source, about 5 ua
xmbg2 ptat bggate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core source, about 5 ua
xmbg3 bgout bggate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output source, about 5 ua
xq1 vss vss ctat sky130_fd_pr__pnp_05v5_W0p68L0p68 $ unit emitter
xq2a vss vss emitter8 sky130_fd_pr__pnp_05v5_W0p68L0p68 $ 1 of 8
xq2b vss vss emitter8 sky130_fd_pr__pnp_05v5_W0p68L0p68 $ 2 of 8
xq2c vss vss emitter8 sky130_fd_pr__pnp_05v5_W0p68L0p68 $ 3 of 8
xq2d vss vss emitter8 sky130_fd_pr__pnp_05v5_W0p68L0p68 $ 4 of 8
xq2e vss vss emitter8 sky130_fd_pr__pnp_05v5_W0p68L0p68 $ 5 of 8
xq2f vss vss emitter8 sky130_fd_pr__pnp_05v5_W0p68L0p68 $ 6 of 8
xq2g vss vss emitter8 sky130_fd_pr__pnp_05v5_W0p68L0p68 $ 7 of 8
xq2h vss vss emitter8 sky130_fd_pr__pnp_05v5_W0p68L0p68 $ 8 of 8
xr0 ptat emitter8 vss sky130_fd_pr__res_high_po w=1 l=80 $ 27 kohm, vt ln 8 gives 2 ua
xr1a ctat c1 vss sky130_fd_pr__res_high_po w=1 l=320 $ half of 210 kohm, sets the vbe share
xr1b c1 vss vss sky130_fd_pr__res_high_po w=1 l=320 $ half of 210 kohm, sets the vbe share
xr1c ptat p1 vss sky130_fd_pr__res_high_po w=1 l=320 $ half of 210 kohm, matches the ctat side
xr1d p1 vss vss sky130_fd_pr__res_high_po w=1 l=320 $ half of 210 kohm, matches the ctat side
xr3 bgout vss vss sky130_fd_pr__res_high_po w=1 l=314 $ sets 0.6 v

* reference start-up, quiet once the ctat side is at vbe
xmbgpull start enable_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xmbgsense start ctat vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers pull-up at vbe
xmbgstoff start enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hold low when off
xmbgkick bggate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the reference does not overshoot
xmbgoff bggate en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reference off, long against hot leakage

* reference filter, about 80 khz
xrl1 bgout l1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=80 $ 0.46 mohm unit, little cap to charge
xrl2 l1 l2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=80 $ 0.46 mohm unit, little cap to charge
xrl3 l2 vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=80 $ 0.46 mohm unit, little cap to charge
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pf, 80 khz corner

* start-up bypass of the filter for about 2 us after en rises
xrdelay en delayed vss sky130_fd_pr__res_xhigh_po w=0.35 l=220 $ 1.5 mohm delay
xcdelay vss delayed vss vss sky130_fd_pr__nfet_01v8 w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 3 pf delay, reference settled at its end
xmdinvp early delayed vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay inverter
xmdinvn early delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay inverter
xmbyp1 bgout en bypass vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass switch, little charge
xmbyp2 bypass early vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass switch, little charge

* shutdown
xmeninvp enable_n en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable inverter
xmeninvn enable_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable inverter
xmoff1 ibias en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias off
xmoff2 stage2 enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer off
xmoff3 gate en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass off

* output decoupling, mos capacitors with mim stacked above them
xcout1 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout2 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout3 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout4 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout5 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout6 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout7 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout8 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout9 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout10 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout11 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout12 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout13 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout14 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout15 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout16 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout17 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout18 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout19 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout20 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout21 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout22 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout23 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcout24 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.3 nf in all for 20 mhz rejection
xcmim1 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim2 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim3 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim4 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim5 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim6 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim7 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim8 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim9 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim10 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim11 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim12 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim13 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim14 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim15 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim16 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim17 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim18 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim19 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim20 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim21 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim22 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim23 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim24 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors

cw_vreg vreg vss 50f $ wire estimate
.ends ldo
