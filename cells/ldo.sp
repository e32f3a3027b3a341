.subckt ldo en ibias vreg vdd18 vss

* bias input and mirrors
xmbias ibias ibias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ibias diode, 10 ua
xmtail tail biasf vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pair tail, 20 ua for input gm

* bias filter for the tail and the second-stage load: unfiltered, the bias cell's current noise
* reaches vreg through them; bypassed at start-up, and small so that charging it does not starve ibias
xrbf1 ibias bf1 vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.5 mohm unit
xrbf2 bf1 biasf vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 0.5 mohm unit
xcbf vdd18 biasf vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 pf, low vt so that the bias level inverts it, to the rail the sources follow
xmbfbyp ibias early biasf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass switch at start-up

* error amplifier first stage, undegenerated for low noise
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, holds tail against vdd18
xmin1 mirror feedback tail vdd18 sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=46.4 as=46.4 pd=324.64 ps=324.64 $ input pair near weak inversion; body on vdd18, so no gate-body charge kicks vref
xmin2 x vref tail vdd18 sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=46.4 as=46.4 pd=324.64 ps=324.64 $ input pair near weak inversion; body on vdd18, so no gate-body charge kicks vref
xmm1 mirror mirror ms1 vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, long: low gm, area for flicker
xmm2 x mirror ms2 vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror output, long: low gm, area for flicker
xrm1 ms1 vss vss sky130_fd_pr__res_high_po w=1 l=22 $ mirror degeneration, 7.5 kohm: less mirror noise
xrm2 ms2 vss vss sky130_fd_pr__res_high_po w=1 l=22 $ mirror degeneration, 7.5 kohm: less mirror noise

* second stage, 40 ua so that it slews the miller capacitor
xmdrv stage2 x vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4x mirror, 40 ua, area for flicker
xmload2 stage2 biasf vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ second stage load, 40 ua, short: little drain cap to vdd18

* miller compensation, 28 pf and 27 kohm as two branches of one time constant
xrz x za1 vss sky130_fd_pr__res_high_po w=1 l=125 $ nulling resistor, gear branch
xrz2 za1 zero vss sky130_fd_pr__res_high_po w=1 l=175 $ nulling resistor, gear branch; shorted in the start-up gear
xcc zero stage2 sky130_fd_pr__cap_mim_m3_1 w=59 l=59 $ miller capacitor, gear branch, 7 pf
xrzb zbr zb vss sky130_fd_pr__res_high_po w=1 l=100 $ nulling resistor, idle branch
xccb zb stage2 sky130_fd_pr__cap_mim_m3_1 w=102 l=102 $ miller capacitor, idle branch, 21 pf

* current-mirror buffer, the pass gate follows vdd18 through the diode
xmbuf gate stage2 bsource vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=4 ad=46.4 as=46.4 pd=322.32 ps=322.32 $ buffer transconductor, wide: saturated at 10 ma with a cold slow pass
xrb bsource vss vss sky130_fd_pr__res_high_po w=2 l=3.6 $ 0.6 kohm degeneration, holds the heavy-load bandwidth down
xmdiode gate gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=10 ad=58 as=58 pd=405.8 ps=405.8 $ pass mirror 1:40, short like the pass

* pass device
xmpass1 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 10 ma in 0.19 v dropout, short for rejection
xmpass2 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 10 ma in 0.19 v dropout, short for rejection
xmpass3 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 10 ma in 0.19 v dropout, short for rejection
xmpass4 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 10 ma in 0.19 v dropout, short for rejection
xmpass5 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 10 ma in 0.19 v dropout, short for rejection
xmpass6 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 10 ma in 0.19 v dropout, short for rejection
xmpass7 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 10 ma in 0.19 v dropout, short for rejection
xmpass8 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 10 ma in 0.19 v dropout, short for rejection

* feedback divider, half of vreg
xrf1 vreg f1 vss sky130_fd_pr__res_high_po w=1 l=120 $ divider unit, 39 kohm: fast against the input capacitance
xrf2 f1 feedback vss sky130_fd_pr__res_high_po w=1 l=120 $ divider unit, 39 kohm: fast against the input capacitance
xrf3 feedback f3 vss sky130_fd_pr__res_high_po w=1 l=120 $ divider unit, 39 kohm: fast against the input capacitance
xrf4 f3 vss vss sky130_fd_pr__res_high_po w=1 l=120 $ divider unit, 39 kohm: fast against the input capacitance

xcf1 vreg feedback sky130_fd_pr__cap_mim_m3_1 w=79 l=79 $ 12.5 pf, compensated divider, kt/c
xcf2 feedback vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78 $ 12.2 pf, compensated divider with the input pair gate, kt/c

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
xmbg3a bgout bggate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output source 1 of 4, a fast start into the filter
xmbg3b bgout bggate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output source 2 of 4, a fast start into the filter
xmbg3c bgout bggate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output source 3 of 4, a fast start into the filter
xmbg3d bgout bggate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output source 4 of 4, a fast start into the filter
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
xr3a bgout vss vss sky130_fd_pr__res_high_po w=1 l=393 $ sets 0.75 v, 1 of 4
xr3b bgout vss vss sky130_fd_pr__res_high_po w=1 l=393 $ sets 0.75 v, 2 of 4
xr3c bgout vss vss sky130_fd_pr__res_high_po w=1 l=393 $ sets 0.75 v, 3 of 4
xr3d bgout vss vss sky130_fd_pr__res_high_po w=1 l=393 $ sets 0.75 v, 4 of 4

* reference start-up, quiet once the ctat side is at vbe
xmbgpull start enable_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xmbgsense start ctat vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers pull-up at vbe
xmbgstoff start enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hold low when off
xmbgkick bggate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: at ff it pulls bggate past its level before the amplifier has a tail
xmbgoff bggate en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reference off, long against hot leakage

* reference filter, about 3 khz; res_high_po, whose noise the models carry (res_xhigh_po's body is
* a behavioural resistor and silent in .noise)
xrl1 bgout l1 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl2 l1 l2 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl3 l2 l3 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl4 l3 l4 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl5 l4 l5 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl6 l5 l6 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl7 l6 l7 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl8 l7 l8 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl9 l8 l9 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl10 l9 l10 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl11 l10 l11 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl12 l11 l12 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl13 l12 l13 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl14 l13 l14 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl15 l14 l15 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xrl16 l15 vref vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 mohm unit
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pf, little to charge at start-up

* start-up bypass of the filter for about 2 us after en rises
xrdelay en delayed vss sky130_fd_pr__res_xhigh_po w=0.35 l=220 $ 1.5 mohm delay
xcdelay vss delayed vss vss sky130_fd_pr__nfet_01v8 w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 3 pf delay, reference settled at its end
xmdclear delayed enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the delay while en is low, within the logic's shortest reset
xmdinvp early delayed vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay inverter
xmdinvn early delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay inverter
xmbyp1 bgout en bypass vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass switch, little charge; low vt, on at 0.75 v at ss -40 c
xmbyp2 bypass early vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass switch, little charge; low vt, on at 0.75 v at ss -40 c
xmbyp3 bypass early l4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass tap, charges the filter's own capacitance
xmbyp4 bypass early l8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass tap, charges the filter's own capacitance
xmbyp5 bypass early l12 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass tap, charges the filter's own capacitance

* start-up gear: while early is high the loop runs on the gear branch alone, four times faster,
* and a follower holds the idle branch's plate on the gear branch's, so that it joins with no step
xmsh1p sh1 early vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gear inverter, long: little crowbar on the slow early edge
xmsh1n sh1 early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gear inverter, long: little crowbar on the slow early edge
xmsh2p sh2 sh1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gear inverter, first edge: follower off the plate
xmsh2n sh2 sh1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gear inverter, first edge: follower off the plate
xmrunp run sh2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gear inverter, second edge: idle branch on
xmrunn run sh2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gear inverter, second edge: idle branch on
xmgearp gear run vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gear inverter, last edge: gear off
xmgearn gear run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gear inverter, last edge: gear off
xmrzsw za1 gear zero vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts the gear branch resistor to 1.7 times 27 kohm
xmcbz zbr run x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ idle branch onto x, where the swing is small
xmfbpass fbias gear ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower bias in the gear
xmfbup fbias gear vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower bias off
xmft1 ft1 fbias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower tail, 20 to 40 ua in the gear
xmfk1 ft1 ibias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the follower alive, so that its tail does not kick zero at the release
xmfa1 fd1 zero ft1 vdd18 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower input, on the gear branch's plate
xmfb1 fo1 fo1 ft1 vdd18 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower feedback input
xmfm1 fd1 fd1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower mirror diode, weak inversion: little offset
xmfn1 fo1 fd1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower mirror output
xmfo1 zb sh2 fo1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower onto the idle plate

* shutdown
xmeninvp enable_n en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable inverter
xmeninvn enable_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable inverter
xmoff1 ibias en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias off
xmoff4 biasf en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ filtered bias off, long against hot leakage
xmoff2 stage2 enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer off
xmoff3 gate en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass off

* output decoupling, mos capacitors with mim stacked above them
xcout1 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout2 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout3 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout4 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout5 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout6 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout7 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout8 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout9 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout10 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout11 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout12 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout13 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout14 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout15 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout16 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout17 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout18 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout19 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout20 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout21 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout22 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout23 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout24 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout25 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout26 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout27 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout28 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout29 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
xcout30 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf, 2.9 nf in all for 20 mhz rejection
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
xcmim25 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim26 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim27 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim28 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim29 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors
xcmim30 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf over the mos capacitors

cw_vreg vreg vss 50f $ wire estimate
.ends ldo
