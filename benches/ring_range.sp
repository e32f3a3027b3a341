ring range corners: band 0 over vctrl, band 7 at its slow end, the tune figures' end points and steps
.include ../blocks/ring.sp

* supplies and quiet reference; each ring carries the analog top's sampler, idle, on its
* feedback nodes
vlogic logic 0 {vdd}
vlow low 0 0
rrefp low refp 100
rsel low sel 100

* band 0 at 0.3 V
vring0 vring_pin0 0 {vring}
rring0 vring_pin0 vreg0 0.5
rrefn0 vreg0 refn0 100
rb0_0 low b0_0 100
rb1_0 low b1_0 100
rb2_0 low b2_0 100
vctrl0 vctrl_drive0 0 0.3
rctrl0 vctrl_drive0 vctrl0 100
xring0 refp refn0 refp refn0 sel b0_0 b1_0 b2_0 vctrl0 ph0_0 ph1_0 ph2_0 ph3_0 ph4_0 ph5_0 ph6_0 ph7_0 s1_0 fbp_0 fbn_0 vreg0 0 ring
cload0_0 ph0_0 0 20f
cload1_0 ph1_0 0 20f
cload2_0 ph2_0 0 20f
cload3_0 ph3_0 0 20f
cload4_0 ph4_0 0 20f
cload5_0 ph5_0 0 20f
cload6_0 ph6_0 0 20f
cload7_0 ph7_0 0 20f
xsample0 refp refn0 fbp_0 fbn_0 early_0 vreg0 0 bbsampler
.ic v(s1_0)={vring} v(xring0.out1_n)=0

* band 0 at 0.4 V
vring1 vring_pin1 0 {vring}
rring1 vring_pin1 vreg1 0.5
rrefn1 vreg1 refn1 100
rb0_1 low b0_1 100
rb1_1 low b1_1 100
rb2_1 low b2_1 100
vctrl1 vctrl_drive1 0 0.4
rctrl1 vctrl_drive1 vctrl1 100
xring1 refp refn1 refp refn1 sel b0_1 b1_1 b2_1 vctrl1 ph0_1 ph1_1 ph2_1 ph3_1 ph4_1 ph5_1 ph6_1 ph7_1 s1_1 fbp_1 fbn_1 vreg1 0 ring
cload0_1 ph0_1 0 20f
cload1_1 ph1_1 0 20f
cload2_1 ph2_1 0 20f
cload3_1 ph3_1 0 20f
cload4_1 ph4_1 0 20f
cload5_1 ph5_1 0 20f
cload6_1 ph6_1 0 20f
cload7_1 ph7_1 0 20f
xsample1 refp refn1 fbp_1 fbn_1 early_1 vreg1 0 bbsampler
.ic v(s1_1)={vring} v(xring1.out1_n)=0

* band 0 at 0.5 V
vring2 vring_pin2 0 {vring}
rring2 vring_pin2 vreg2 0.5
rrefn2 vreg2 refn2 100
rb0_2 low b0_2 100
rb1_2 low b1_2 100
rb2_2 low b2_2 100
vctrl2 vctrl_drive2 0 0.5
rctrl2 vctrl_drive2 vctrl2 100
xring2 refp refn2 refp refn2 sel b0_2 b1_2 b2_2 vctrl2 ph0_2 ph1_2 ph2_2 ph3_2 ph4_2 ph5_2 ph6_2 ph7_2 s1_2 fbp_2 fbn_2 vreg2 0 ring
cload0_2 ph0_2 0 20f
cload1_2 ph1_2 0 20f
cload2_2 ph2_2 0 20f
cload3_2 ph3_2 0 20f
cload4_2 ph4_2 0 20f
cload5_2 ph5_2 0 20f
cload6_2 ph6_2 0 20f
cload7_2 ph7_2 0 20f
xsample2 refp refn2 fbp_2 fbn_2 early_2 vreg2 0 bbsampler
.ic v(s1_2)={vring} v(xring2.out1_n)=0

* band 0 at 0.8 V
vring3 vring_pin3 0 {vring}
rring3 vring_pin3 vreg3 0.5
rrefn3 vreg3 refn3 100
rb0_3 low b0_3 100
rb1_3 low b1_3 100
rb2_3 low b2_3 100
vctrl3 vctrl_drive3 0 0.8
rctrl3 vctrl_drive3 vctrl3 100
xring3 refp refn3 refp refn3 sel b0_3 b1_3 b2_3 vctrl3 ph0_3 ph1_3 ph2_3 ph3_3 ph4_3 ph5_3 ph6_3 ph7_3 s1_3 fbp_3 fbn_3 vreg3 0 ring
cload0_3 ph0_3 0 20f
cload1_3 ph1_3 0 20f
cload2_3 ph2_3 0 20f
cload3_3 ph3_3 0 20f
cload4_3 ph4_3 0 20f
cload5_3 ph5_3 0 20f
cload6_3 ph6_3 0 20f
cload7_3 ph7_3 0 20f
xsample3 refp refn3 fbp_3 fbn_3 early_3 vreg3 0 bbsampler
.ic v(s1_3)={vring} v(xring3.out1_n)=0

* band 0 at 0.9 V
vring4 vring_pin4 0 {vring}
rring4 vring_pin4 vreg4 0.5
rrefn4 vreg4 refn4 100
rb0_4 low b0_4 100
rb1_4 low b1_4 100
rb2_4 low b2_4 100
vctrl4 vctrl_drive4 0 0.9
rctrl4 vctrl_drive4 vctrl4 100
xring4 refp refn4 refp refn4 sel b0_4 b1_4 b2_4 vctrl4 ph0_4 ph1_4 ph2_4 ph3_4 ph4_4 ph5_4 ph6_4 ph7_4 s1_4 fbp_4 fbn_4 vreg4 0 ring
cload0_4 ph0_4 0 20f
cload1_4 ph1_4 0 20f
cload2_4 ph2_4 0 20f
cload3_4 ph3_4 0 20f
cload4_4 ph4_4 0 20f
cload5_4 ph5_4 0 20f
cload6_4 ph6_4 0 20f
cload7_4 ph7_4 0 20f
xsample4 refp refn4 fbp_4 fbn_4 early_4 vreg4 0 bbsampler
.ic v(s1_4)={vring} v(xring4.out1_n)=0

* band 0 at 1.2 V
vring5 vring_pin5 0 {vring}
rring5 vring_pin5 vreg5 0.5
rrefn5 vreg5 refn5 100
rb0_5 low b0_5 100
rb1_5 low b1_5 100
rb2_5 low b2_5 100
vctrl5 vctrl_drive5 0 1.2
rctrl5 vctrl_drive5 vctrl5 100
xring5 refp refn5 refp refn5 sel b0_5 b1_5 b2_5 vctrl5 ph0_5 ph1_5 ph2_5 ph3_5 ph4_5 ph5_5 ph6_5 ph7_5 s1_5 fbp_5 fbn_5 vreg5 0 ring
cload0_5 ph0_5 0 20f
cload1_5 ph1_5 0 20f
cload2_5 ph2_5 0 20f
cload3_5 ph3_5 0 20f
cload4_5 ph4_5 0 20f
cload5_5 ph5_5 0 20f
cload6_5 ph6_5 0 20f
cload7_5 ph7_5 0 20f
xsample5 refp refn5 fbp_5 fbn_5 early_5 vreg5 0 bbsampler
.ic v(s1_5)={vring} v(xring5.out1_n)=0

* band 7 at 1.1 V
vring6 vring_pin6 0 {vring}
rring6 vring_pin6 vreg6 0.5
rrefn6 vreg6 refn6 100
rb0_6 logic b0_6 100
rb1_6 logic b1_6 100
rb2_6 logic b2_6 100
vctrl6 vctrl_drive6 0 1.1
rctrl6 vctrl_drive6 vctrl6 100
xring6 refp refn6 refp refn6 sel b0_6 b1_6 b2_6 vctrl6 ph0_6 ph1_6 ph2_6 ph3_6 ph4_6 ph5_6 ph6_6 ph7_6 s1_6 fbp_6 fbn_6 vreg6 0 ring
cload0_6 ph0_6 0 20f
cload1_6 ph1_6 0 20f
cload2_6 ph2_6 0 20f
cload3_6 ph3_6 0 20f
cload4_6 ph4_6 0 20f
cload5_6 ph5_6 0 20f
cload6_6 ph6_6 0 20f
cload7_6 ph7_6 0 20f
xsample6 refp refn6 fbp_6 fbn_6 early_6 vreg6 0 bbsampler
.ic v(s1_6)={vring} v(xring6.out1_n)=0

* band 7 at 1.2 V
vring7 vring_pin7 0 {vring}
rring7 vring_pin7 vreg7 0.5
rrefn7 vreg7 refn7 100
rb0_7 logic b0_7 100
rb1_7 logic b1_7 100
rb2_7 logic b2_7 100
vctrl7 vctrl_drive7 0 1.2
rctrl7 vctrl_drive7 vctrl7 100
xring7 refp refn7 refp refn7 sel b0_7 b1_7 b2_7 vctrl7 ph0_7 ph1_7 ph2_7 ph3_7 ph4_7 ph5_7 ph6_7 ph7_7 s1_7 fbp_7 fbn_7 vreg7 0 ring
cload0_7 ph0_7 0 20f
cload1_7 ph1_7 0 20f
cload2_7 ph2_7 0 20f
cload3_7 ph3_7 0 20f
cload4_7 ph4_7 0 20f
cload5_7 ph5_7 0 20f
cload6_7 ph6_7 0 20f
cload7_7 ph7_7 0 20f
xsample7 refp refn7 fbp_7 fbn_7 early_7 vreg7 0 bbsampler
.ic v(s1_7)={vring} v(xring7.out1_n)=0

.options method=trap klu
.tran 10p 40n

* frequency from four periods of rising differential crossings once the ring has settled
.meas tran start_b0_03 when v(fbp_0)=v(fbn_0) rise=1 td=12n
.meas tran end_b0_03 when v(fbp_0)=v(fbn_0) rise=5 td=12n
.meas tran mhz_b0_03 param='4/(end_b0_03-start_b0_03)/1e6'
.meas tran supply_b0_03 avg i(vring0) from=16n to=40n
.meas tran ma_b0_03 param='-1000*supply_b0_03'
.meas tran start_b0_04 when v(fbp_1)=v(fbn_1) rise=1 td=12n
.meas tran end_b0_04 when v(fbp_1)=v(fbn_1) rise=5 td=12n
.meas tran mhz_b0_04 param='4/(end_b0_04-start_b0_04)/1e6'
.meas tran supply_b0_04 avg i(vring1) from=16n to=40n
.meas tran ma_b0_04 param='-1000*supply_b0_04'
.meas tran start_b0_05 when v(fbp_2)=v(fbn_2) rise=1 td=12n
.meas tran end_b0_05 when v(fbp_2)=v(fbn_2) rise=5 td=12n
.meas tran mhz_b0_05 param='4/(end_b0_05-start_b0_05)/1e6'
.meas tran supply_b0_05 avg i(vring2) from=16n to=40n
.meas tran ma_b0_05 param='-1000*supply_b0_05'
.meas tran start_b0_08 when v(fbp_3)=v(fbn_3) rise=1 td=12n
.meas tran end_b0_08 when v(fbp_3)=v(fbn_3) rise=5 td=12n
.meas tran mhz_b0_08 param='4/(end_b0_08-start_b0_08)/1e6'
.meas tran supply_b0_08 avg i(vring3) from=16n to=40n
.meas tran ma_b0_08 param='-1000*supply_b0_08'
.meas tran start_b0_09 when v(fbp_4)=v(fbn_4) rise=1 td=12n
.meas tran end_b0_09 when v(fbp_4)=v(fbn_4) rise=5 td=12n
.meas tran mhz_b0_09 param='4/(end_b0_09-start_b0_09)/1e6'
.meas tran supply_b0_09 avg i(vring4) from=16n to=40n
.meas tran ma_b0_09 param='-1000*supply_b0_09'
.meas tran start_b0_12 when v(fbp_5)=v(fbn_5) rise=1 td=12n
.meas tran end_b0_12 when v(fbp_5)=v(fbn_5) rise=5 td=12n
.meas tran mhz_b0_12 param='4/(end_b0_12-start_b0_12)/1e6'
.meas tran supply_b0_12 avg i(vring5) from=16n to=40n
.meas tran ma_b0_12 param='-1000*supply_b0_12'
.meas tran start_b7_11 when v(fbp_6)=v(fbn_6) rise=1 td=12n
.meas tran end_b7_11 when v(fbp_6)=v(fbn_6) rise=5 td=12n
.meas tran mhz_b7_11 param='4/(end_b7_11-start_b7_11)/1e6'
.meas tran supply_b7_11 avg i(vring6) from=16n to=40n
.meas tran ma_b7_11 param='-1000*supply_b7_11'
.meas tran start_b7_12 when v(fbp_7)=v(fbn_7) rise=1 td=12n
.meas tran end_b7_12 when v(fbp_7)=v(fbn_7) rise=5 td=12n
.meas tran mhz_b7_12 param='4/(end_b7_12-start_b7_12)/1e6'
.meas tran supply_b7_12 avg i(vring7) from=16n to=40n
.meas tran ma_b7_12 param='-1000*supply_b7_12'

* the steepest steps of band 0 (low end at cold, mid range when hot) and the flattest of band 7
.meas tran step_b0_low param='mhz_b0_03-mhz_b0_04'
.meas tran step_b0_next param='mhz_b0_04-mhz_b0_05'
.meas tran step_b0_mid param='mhz_b0_08-mhz_b0_09'
.meas tran step_b7_high param='mhz_b7_11-mhz_b7_12'
.meas tran spread_est param='max(max(step_b0_low,step_b0_next),step_b0_mid)/step_b7_high'
.end
