ring stop under sel with the reference low, and restart on the reference edge
.include ../blocks/ring.sp

* supplies
vring vring_pin 0 {vring}
rring vring_pin vreg 0.5
vlogic logic 0 {vdd}

* band 3 near 700 mhz at typical
rb0 logic b0 100
rb1 logic b1 100
rb2 0 b2 100
vctrl vctrl_drive 0 0.65
rctrl vctrl_drive vctrl 100

* reference rises at 22 ns; sel holds stage one from 12 ns to a quarter period after that edge
vrefp refp_drive 0 pwl(0 0 22n 0 22.05n {vring})
rrefp refp_drive refp 100
vrefn refn_drive 0 pwl(0 {vring} 22n {vring} 22.05n 0)
rrefn refn_drive refn 100
vsel sel_drive 0 pwl(0 0 12n 0 12.05n {vring} 22.36n {vring} 22.41n 0)
rsel sel_drive sel 100

xring refp refn refp refn sel b0 b1 b2 vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 stage1 fbp fbn vreg 0 ring
cload0 ph0 0 20f
cload1 ph1 0 20f
cload2 ph2 0 20f
cload3 ph3 0 20f
cload4 ph4 0 20f
cload5 ph5 0 20f
cload6 ph6 0 20f
cload7 ph7 0 20f
* the counter's start input on stage one (out1_p), as in the analog top: ring.sp loads out1_n
* with the same two gates
xstartn 0 stage1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstartp 0 stage1 0 vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the analog top's sampler on the feedback nodes
xsample refp refn fbp fbn early vreg 0 bbsampler
.ic v(stage1)={vring} v(xring.out1_n)=0

.options method=trap
.tran 5p 34n

* free running
.meas tran free_start when v(ph0)={vring/2} rise=2
.meas tran free_end when v(ph0)={vring/2} rise=4
.meas tran free_mhz param='2/(free_end-free_start)/1e6'
* a free period that reaches into the hold would be no free period
.meas tran free_margin_ns param='(12e-9-free_end)*1e9'
.meas tran ring_supply avg i(vring) from=4n to=12n
.meas tran ring_ma param='-1000*ring_supply'

* tap phases in eighths of a period after ph0
.meas tran ph1_delay trig v(ph0) val={vring/2} rise=1 td=4n targ v(ph1) val={vring/2} rise=1 td=4n
.meas tran ph1_eighths param='8*(ph1_delay*free_mhz*1e6-floor(ph1_delay*free_mhz*1e6))'
.meas tran ph2_delay trig v(ph0) val={vring/2} rise=1 td=4n targ v(ph2) val={vring/2} rise=1 td=4n
.meas tran ph2_eighths param='8*(ph2_delay*free_mhz*1e6-floor(ph2_delay*free_mhz*1e6))'
.meas tran ph3_delay trig v(ph0) val={vring/2} rise=1 td=4n targ v(ph3) val={vring/2} rise=1 td=4n
.meas tran ph3_eighths param='8*(ph3_delay*free_mhz*1e6-floor(ph3_delay*free_mhz*1e6))'
.meas tran ph4_delay trig v(ph0) val={vring/2} rise=1 td=4n targ v(ph4) val={vring/2} rise=1 td=4n
.meas tran ph4_eighths param='8*(ph4_delay*free_mhz*1e6-floor(ph4_delay*free_mhz*1e6))'
.meas tran ph5_delay trig v(ph0) val={vring/2} rise=1 td=4n targ v(ph5) val={vring/2} rise=1 td=4n
.meas tran ph5_eighths param='8*(ph5_delay*free_mhz*1e6-floor(ph5_delay*free_mhz*1e6))'
.meas tran ph6_delay trig v(ph0) val={vring/2} rise=1 td=4n targ v(ph6) val={vring/2} rise=1 td=4n
.meas tran ph6_eighths param='8*(ph6_delay*free_mhz*1e6-floor(ph6_delay*free_mhz*1e6))'
.meas tran ph7_delay trig v(ph0) val={vring/2} rise=1 td=4n targ v(ph7) val={vring/2} rise=1 td=4n
.meas tran ph7_eighths param='8*(ph7_delay*free_mhz*1e6-floor(ph7_delay*free_mhz*1e6))'

* stages two to four at rest at the end of the hold
.meas tran stop2 pp par('v(xring.out2_p)-v(xring.out2_n)') from=20n to=22n
.meas tran stop2_mv param='1000*stop2'
.meas tran stop3 pp par('v(xring.out3_p)-v(xring.out3_n)') from=20n to=22n
.meas tran stop3_mv param='1000*stop3'
.meas tran stop4 pp par('v(fbn)-v(fbp)') from=20n to=22n
.meas tran stop4_mv param='1000*stop4'
.meas tran held_fb_v min v(fbp) from=20n to=22n

* restart on the reference edge
.meas tran launch when v(refp)={vring/2} rise=1
.meas tran tap1 when v(ph1)={vring/2} rise=1 td=22n
.meas tran edge1 when v(ph0)={vring/2} rise=1 td=22n
.meas tran edge3 when v(ph0)={vring/2} rise=3 td=22n
.meas tran launch_ps param='(tap1-launch)*1e12'
.meas tran first_ps param='(edge1-launch)*1e12'
.meas tran restart_mhz param='2/(edge3-edge1)/1e6'
.end
