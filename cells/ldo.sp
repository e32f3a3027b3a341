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
xcc zero stage2 sky130_fd_pr__cap_mim_m3_1 w=37 l=37 $ miller capacitor, 2.7 pf

* current-mirror buffer, the pass gate follows vdd18 through the diode
xmbuf gate stage2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ buffer transconductor
xmdiode gate gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=6 ad=34.8 as=34.8 pd=243.48 ps=243.48 $ pass mirror 1:25

* pass device
xmpass1 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 5 ma in 0.29 v dropout
xmpass2 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 5 ma in 0.29 v dropout
xmpass3 vreg gate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029 $ pass, 5 ma in 0.29 v dropout

* feedback divider, 0.4 of vreg
xrf1 vreg f1 vss sky130_fd_pr__res_high_po w=1 l=200 $ divider unit
xrf2 f1 f2 vss sky130_fd_pr__res_high_po w=1 l=200 $ divider unit
xrf3 f2 feedback vss sky130_fd_pr__res_high_po w=1 l=200 $ divider unit
xrf4 feedback f4 vss sky130_fd_pr__res_high_po w=1 l=200 $ divider unit
xrf5 f4 vss vss sky130_fd_pr__res_high_po w=1 l=200 $ divider unit

xcf1 vreg feedback sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, compensated divider
xcf2 feedback vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pf, compensated divider

* reference, a third of vdd18 behind 100 khz
xmroff r0 enable_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ divider off switch, 50 ohm
xrr1 r0 r1 vss sky130_fd_pr__res_high_po w=1 l=200 $ divider unit
xrr2 r1 tap vss sky130_fd_pr__res_high_po w=1 l=200 $ divider unit
xrr3 tap vss vss sky130_fd_pr__res_high_po w=1 l=200 $ divider unit
xrl1 tap l1 vss sky130_fd_pr__res_high_po w=1 l=200 $ filter unit
xrl2 l1 l2 vss sky130_fd_pr__res_high_po w=1 l=200 $ filter unit
xrl3 l2 l3 vss sky130_fd_pr__res_high_po w=1 l=200 $ filter unit
xrl4 l3 l4 vss sky130_fd_pr__res_high_po w=1 l=200 $ filter unit
xrl5 l4 l5 vss sky130_fd_pr__res_high_po w=1 l=200 $ filter unit
xrl6 l5 l6 vss sky130_fd_pr__res_high_po w=1 l=200 $ filter unit
xrl7 l6 l7 vss sky130_fd_pr__res_high_po w=1 l=200 $ filter unit
xrl8 l7 vref vss sky130_fd_pr__res_high_po w=1 l=200 $ filter unit
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pf, 100 khz corner

* start-up bypass of the filter for about 1.5 us after en rises
xrdelay en delayed vss sky130_fd_pr__res_xhigh_po w=0.35 l=220 $ 1.5 mohm delay
xcdelay vss delayed vss vss sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 pf delay
xmdinvp early delayed vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay inverter
xmdinvn early delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ delay inverter
xmbyp1 tap en bypass vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass switch
xmbyp2 bypass early vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass switch

* shutdown
xmeninvp enable_n en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable inverter
xmeninvn enable_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable inverter
xmoff1 ibias en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias off
xmoff2 stage2 enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer off
xmoff3 gate en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass off

* output decoupling, mos capacitors with mim stacked above them
xcout1 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf decoupling
xcout2 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf decoupling
xcout3 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf decoupling
xcout4 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf decoupling
xcout5 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf decoupling
xcout6 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf decoupling
xcout7 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf decoupling
xcout8 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf decoupling
xcout9 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf decoupling
xcout10 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf decoupling
xcout11 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf decoupling
xcout12 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=50 ad=290 as=290 pd=2029 ps=2029 $ 78 pf decoupling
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

cw_vreg vreg vss 50f $ wire estimate
.ends ldo
