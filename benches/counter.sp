tspc counter at 700 mhz and at the fastest ring rate, n of 5, 6 and 7
* fastest ring at the corner: band 0 at low vctrl, 1.8 ghz at ff, 1.25 at tt, 1 ghz at ss
.param fslow=700e6 ffast={vring > 1.55 ? 1.8e9 : (vring < 1.45 ? 1.0e9 : 1.25e9)}
.param tslow={1/fslow} tfast={1/ffast}
* reference edges at 2, 12 and 22 ns; align falls in the low half, the ring launches at 22 ns
.param tlaunch=22n trelease=19n edge=40p

* align, and the control levels of the logic
valign align 0 pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)
vlow low 0 0
vhigh high 0 {vdd}

* taps: under align the ring follows the reference (edges at 2, 7, 12, 17 ns, each delayed
* by its phase), from the launch it runs free; ph0 rises at tlaunch + m*t. The counter takes
* ph2 as clk, ph4 as early tap and ph0 as late tap, a quarter period ahead of the window, for
* the tap buffers' delay; edges are centred on their nominal times
vph2_slow ph2_slow 0 pwl(0 0 {2n+2*tslow/8-edge/2} 0 {2n+2*tslow/8+edge/2} {vring} {7n+2*tslow/8-edge/2} {vring} {7n+2*tslow/8+edge/2} 0 {12n+2*tslow/8-edge/2} 0 {12n+2*tslow/8+edge/2} {vring} {17n+2*tslow/8-edge/2} {vring} {17n+2*tslow/8+edge/2} 0 {tlaunch} 0 {tlaunch+tslow/16} 0 {tlaunch+2*tslow/8-edge/2} 0 {tlaunch+2*tslow/8+edge/2} {vring} {tlaunch+2*tslow/8+tslow/2-edge/2} {vring} {tlaunch+2*tslow/8+tslow/2+edge/2} 0 {tlaunch+tslow+tslow/16} 0) r={tlaunch+tslow/16}
vph4_slow ph4_slow 0 pwl(0 0 {2n+4*tslow/8-edge/2} 0 {2n+4*tslow/8+edge/2} {vring} {7n+4*tslow/8-edge/2} {vring} {7n+4*tslow/8+edge/2} 0 {12n+4*tslow/8-edge/2} 0 {12n+4*tslow/8+edge/2} {vring} {17n+4*tslow/8-edge/2} {vring} {17n+4*tslow/8+edge/2} 0 {tlaunch} 0 {tlaunch+tslow/16} 0 {tlaunch+4*tslow/8-edge/2} 0 {tlaunch+4*tslow/8+edge/2} {vring} {tlaunch+4*tslow/8+tslow/2-edge/2} {vring} {tlaunch+4*tslow/8+tslow/2+edge/2} 0 {tlaunch+tslow+tslow/16} 0) r={tlaunch+tslow/16}
vph0_slow ph0_slow 0 pwl(0 {vring} {2n+4*tslow/8-edge/2} {vring} {2n+4*tslow/8+edge/2} 0 {7n+4*tslow/8-edge/2} 0 {7n+4*tslow/8+edge/2} {vring} {12n+4*tslow/8-edge/2} {vring} {12n+4*tslow/8+edge/2} 0 {17n+4*tslow/8-edge/2} 0 {17n+4*tslow/8+edge/2} {vring} {tlaunch} {vring} {tlaunch+tslow/16} {vring} {tlaunch+4*tslow/8-edge/2} {vring} {tlaunch+4*tslow/8+edge/2} 0 {tlaunch+4*tslow/8+tslow/2-edge/2} 0 {tlaunch+4*tslow/8+tslow/2+edge/2} {vring} {tlaunch+tslow+tslow/16} {vring}) r={tlaunch+tslow/16}
vph2_fast ph2_fast 0 pwl(0 0 {2n+2*tfast/8-edge/2} 0 {2n+2*tfast/8+edge/2} {vring} {7n+2*tfast/8-edge/2} {vring} {7n+2*tfast/8+edge/2} 0 {12n+2*tfast/8-edge/2} 0 {12n+2*tfast/8+edge/2} {vring} {17n+2*tfast/8-edge/2} {vring} {17n+2*tfast/8+edge/2} 0 {tlaunch} 0 {tlaunch+tfast/16} 0 {tlaunch+2*tfast/8-edge/2} 0 {tlaunch+2*tfast/8+edge/2} {vring} {tlaunch+2*tfast/8+tfast/2-edge/2} {vring} {tlaunch+2*tfast/8+tfast/2+edge/2} 0 {tlaunch+tfast+tfast/16} 0) r={tlaunch+tfast/16}
vph4_fast ph4_fast 0 pwl(0 0 {2n+4*tfast/8-edge/2} 0 {2n+4*tfast/8+edge/2} {vring} {7n+4*tfast/8-edge/2} {vring} {7n+4*tfast/8+edge/2} 0 {12n+4*tfast/8-edge/2} 0 {12n+4*tfast/8+edge/2} {vring} {17n+4*tfast/8-edge/2} {vring} {17n+4*tfast/8+edge/2} 0 {tlaunch} 0 {tlaunch+tfast/16} 0 {tlaunch+4*tfast/8-edge/2} 0 {tlaunch+4*tfast/8+edge/2} {vring} {tlaunch+4*tfast/8+tfast/2-edge/2} {vring} {tlaunch+4*tfast/8+tfast/2+edge/2} 0 {tlaunch+tfast+tfast/16} 0) r={tlaunch+tfast/16}
vph0_fast ph0_fast 0 pwl(0 {vring} {2n+4*tfast/8-edge/2} {vring} {2n+4*tfast/8+edge/2} 0 {7n+4*tfast/8-edge/2} 0 {7n+4*tfast/8+edge/2} {vring} {12n+4*tfast/8-edge/2} {vring} {12n+4*tfast/8+edge/2} 0 {17n+4*tfast/8-edge/2} 0 {17n+4*tfast/8+edge/2} {vring} {tlaunch} {vring} {tlaunch+tfast/16} {vring} {tlaunch+4*tfast/8-edge/2} {vring} {tlaunch+4*tfast/8+edge/2} 0 {tlaunch+4*tfast/8+tfast/2-edge/2} 0 {tlaunch+4*tfast/8+tfast/2+edge/2} {vring} {tlaunch+tfast+tfast/16} {vring}) r={tlaunch+tfast/16}

* band search: no align, injection off, free-running taps from t = 0 at 700 mhz
vph2_free ph2_free 0 pulse(0 {vring} {2*tslow/8-edge/2} edge edge {tslow/2-edge} {tslow})
vph4_free ph4_free 0 pulse(0 {vring} {4*tslow/8-edge/2} edge edge {tslow/2-edge} {tslow})
vph0_free ph0_free 0 pulse({vring} 0 {4*tslow/8-edge/2} edge edge {tslow/2-edge} {tslow})

* one counter per case, each on its own rail; taps through the tap buffers' output resistance
vreg_n5_700 rail_n5_700 0 {vring}
rreg_n5_700 rail_n5_700 vreg_n5_700 2
rclk_n5_700 ph2_slow clk_n5_700 300
rearly_n5_700 ph4_slow early_n5_700 300
rlate_n5_700 ph0_slow late_n5_700 300
xn5_700 clk_n5_700 early_n5_700 late_n5_700 low low align high sel_n5_700 fbwin_n5_700 div_n5_700 vreg_n5_700 0 tspc_counter
csel_n5_700 sel_n5_700 0 15f $ mux select gates
cfbwin_n5_700 fbwin_n5_700 0 3f $ detector enable
cdiv_n5_700 div_n5_700 0 5f $ level shifter input
vreg_n6_700 rail_n6_700 0 {vring}
rreg_n6_700 rail_n6_700 vreg_n6_700 2
rclk_n6_700 ph2_slow clk_n6_700 300
rearly_n6_700 ph4_slow early_n6_700 300
rlate_n6_700 ph0_slow late_n6_700 300
xn6_700 clk_n6_700 early_n6_700 late_n6_700 high low align high sel_n6_700 fbwin_n6_700 div_n6_700 vreg_n6_700 0 tspc_counter
csel_n6_700 sel_n6_700 0 15f $ mux select gates
cfbwin_n6_700 fbwin_n6_700 0 3f $ detector enable
cdiv_n6_700 div_n6_700 0 5f $ level shifter input
vreg_n7_700 rail_n7_700 0 {vring}
rreg_n7_700 rail_n7_700 vreg_n7_700 2
rclk_n7_700 ph2_slow clk_n7_700 300
rearly_n7_700 ph4_slow early_n7_700 300
rlate_n7_700 ph0_slow late_n7_700 300
xn7_700 clk_n7_700 early_n7_700 late_n7_700 low high align high sel_n7_700 fbwin_n7_700 div_n7_700 vreg_n7_700 0 tspc_counter
csel_n7_700 sel_n7_700 0 15f $ mux select gates
cfbwin_n7_700 fbwin_n7_700 0 3f $ detector enable
cdiv_n7_700 div_n7_700 0 5f $ level shifter input
vreg_n5_fast rail_n5_fast 0 {vring}
rreg_n5_fast rail_n5_fast vreg_n5_fast 2
rclk_n5_fast ph2_fast clk_n5_fast 300
rearly_n5_fast ph4_fast early_n5_fast 300
rlate_n5_fast ph0_fast late_n5_fast 300
xn5_fast clk_n5_fast early_n5_fast late_n5_fast low low align high sel_n5_fast fbwin_n5_fast div_n5_fast vreg_n5_fast 0 tspc_counter
csel_n5_fast sel_n5_fast 0 15f $ mux select gates
cfbwin_n5_fast fbwin_n5_fast 0 3f $ detector enable
cdiv_n5_fast div_n5_fast 0 5f $ level shifter input
vreg_n6_fast rail_n6_fast 0 {vring}
rreg_n6_fast rail_n6_fast vreg_n6_fast 2
rclk_n6_fast ph2_fast clk_n6_fast 300
rearly_n6_fast ph4_fast early_n6_fast 300
rlate_n6_fast ph0_fast late_n6_fast 300
xn6_fast clk_n6_fast early_n6_fast late_n6_fast high low align high sel_n6_fast fbwin_n6_fast div_n6_fast vreg_n6_fast 0 tspc_counter
csel_n6_fast sel_n6_fast 0 15f $ mux select gates
cfbwin_n6_fast fbwin_n6_fast 0 3f $ detector enable
cdiv_n6_fast div_n6_fast 0 5f $ level shifter input
vreg_n7_fast rail_n7_fast 0 {vring}
rreg_n7_fast rail_n7_fast vreg_n7_fast 2
rclk_n7_fast ph2_fast clk_n7_fast 300
rearly_n7_fast ph4_fast early_n7_fast 300
rlate_n7_fast ph0_fast late_n7_fast 300
xn7_fast clk_n7_fast early_n7_fast late_n7_fast low high align high sel_n7_fast fbwin_n7_fast div_n7_fast vreg_n7_fast 0 tspc_counter
csel_n7_fast sel_n7_fast 0 15f $ mux select gates
cfbwin_n7_fast fbwin_n7_fast 0 3f $ detector enable
cdiv_n7_fast div_n7_fast 0 5f $ level shifter input
vreg_free rail_free 0 {vring}
rreg_free rail_free vreg_free 2
rclk_free ph2_free clk_free 300
rearly_free ph4_free early_free 300
rlate_free ph0_free late_free 300
xfree clk_free early_free late_free low high low low sel_free fbwin_free div_free vreg_free 0 tspc_counter
cdiv_free div_free 0 5f
csel_free sel_free 0 15f
cfbwin_free fbwin_free 0 3f

.param tstop={tlaunch + 22*tslow}
.options method=trap
.tran 5p {tstop}

* windows k = 1, 2, 3 after the launch end at the ph0 edges at tlaunch + k*n*t; they open on
* the early tap at k*n*t - t/2 and close on the late tap at k*n*t
* n5_700
.meas tran o1_n5_700 when v(sel_n5_700)={vring/2} rise=1 td={tlaunch}
.meas tran o2_n5_700 when v(sel_n5_700)={vring/2} rise=2 td={tlaunch}
.meas tran c0_n5_700 when v(sel_n5_700)={vring/2} fall=1 td={tlaunch}
.meas tran c1_n5_700 when v(sel_n5_700)={vring/2} fall=2 td={tlaunch}
.meas tran w1_n5_700 when v(fbwin_n5_700)={vring/2} rise=1 td={tlaunch}
.meas tran v1_n5_700 when v(fbwin_n5_700)={vring/2} fall=1 td={tlaunch}
.meas tran d1_n5_700 when v(div_n5_700)={vring/2} rise=1 td={tlaunch}
.meas tran d2_n5_700 when v(div_n5_700)={vring/2} rise=2 td={tlaunch}
.meas tran count_n5_700 param='(o2_n5_700-o1_n5_700)/tslow'
.meas tran sel_open_ps_n5_700 param='(o1_n5_700-(tlaunch+5*tslow-tslow/2))*1e12'
.meas tran sel_close_ps_n5_700 param='(c1_n5_700-(tlaunch+5*tslow))*1e12'
.meas tran sel_width_ps_n5_700 param='(c1_n5_700-o1_n5_700)*1e12'
.meas tran sel_lead_ps_n5_700 param='(tlaunch+5*tslow-o1_n5_700)*1e12'
.meas tran sel_lag_ps_n5_700 param='(c1_n5_700-(tlaunch+5*tslow))*1e12'
.meas tran launch_close_ps_n5_700 param='(c0_n5_700-(tlaunch+tslow/4))*1e12'
.meas tran first_count_n5_700 param='(o1_n5_700-sel_open_ps_n5_700*1e-12-tlaunch+tslow/2)/tslow'
.meas tran fbwin_rise_margin_ps_n5_700 param='(tlaunch+5*tslow-tslow/4-w1_n5_700)*1e12'
.meas tran fbwin_fall_margin_ps_n5_700 param='(v1_n5_700-(tlaunch+5*tslow+tslow/4))*1e12'
.meas tran fbwin_next_margin_ps_n5_700 param='(tlaunch+5*tslow+tslow-v1_n5_700)*1e12'
.meas tran div_cycles_n5_700 param='(d2_n5_700-d1_n5_700)/tslow'
.meas tran am_n5_700 min v(sel_n5_700) from=3n to={tlaunch}
.meas tran sel_align_min_mv_n5_700 param='am_n5_700*1e3'
.meas tran fm_n5_700 max v(fbwin_n5_700) from=3n to={tlaunch+4*tslow}
.meas tran fbwin_align_max_mv_n5_700 param='fm_n5_700*1e3'
.meas tran sa_n5_700 max v(sel_n5_700) from={tlaunch+1.25*tslow} to={tlaunch+5*tslow-0.6*tslow}
.meas tran sb_n5_700 max v(sel_n5_700) from={tlaunch+5*tslow+0.5*tslow} to={tlaunch+2*5*tslow-0.6*tslow}
.meas tran sel_stray_mv_n5_700 param='max(sa_n5_700,sb_n5_700)*1e3'
.meas tran ia_n5_700 avg i(vreg_n5_700) from={tlaunch+tslow} to={tlaunch+tslow+2*5*tslow}
.meas tran power_uw_n5_700 param='-ia_n5_700*vdd*1e6'
* n6_700
.meas tran o1_n6_700 when v(sel_n6_700)={vring/2} rise=1 td={tlaunch}
.meas tran o2_n6_700 when v(sel_n6_700)={vring/2} rise=2 td={tlaunch}
.meas tran c0_n6_700 when v(sel_n6_700)={vring/2} fall=1 td={tlaunch}
.meas tran c1_n6_700 when v(sel_n6_700)={vring/2} fall=2 td={tlaunch}
.meas tran w1_n6_700 when v(fbwin_n6_700)={vring/2} rise=1 td={tlaunch}
.meas tran v1_n6_700 when v(fbwin_n6_700)={vring/2} fall=1 td={tlaunch}
.meas tran d1_n6_700 when v(div_n6_700)={vring/2} rise=1 td={tlaunch}
.meas tran d2_n6_700 when v(div_n6_700)={vring/2} rise=2 td={tlaunch}
.meas tran count_n6_700 param='(o2_n6_700-o1_n6_700)/tslow'
.meas tran sel_open_ps_n6_700 param='(o1_n6_700-(tlaunch+6*tslow-tslow/2))*1e12'
.meas tran sel_close_ps_n6_700 param='(c1_n6_700-(tlaunch+6*tslow))*1e12'
.meas tran sel_width_ps_n6_700 param='(c1_n6_700-o1_n6_700)*1e12'
.meas tran sel_lead_ps_n6_700 param='(tlaunch+6*tslow-o1_n6_700)*1e12'
.meas tran sel_lag_ps_n6_700 param='(c1_n6_700-(tlaunch+6*tslow))*1e12'
.meas tran launch_close_ps_n6_700 param='(c0_n6_700-(tlaunch+tslow/4))*1e12'
.meas tran first_count_n6_700 param='(o1_n6_700-sel_open_ps_n6_700*1e-12-tlaunch+tslow/2)/tslow'
.meas tran fbwin_rise_margin_ps_n6_700 param='(tlaunch+6*tslow-tslow/4-w1_n6_700)*1e12'
.meas tran fbwin_fall_margin_ps_n6_700 param='(v1_n6_700-(tlaunch+6*tslow+tslow/4))*1e12'
.meas tran fbwin_next_margin_ps_n6_700 param='(tlaunch+6*tslow+tslow-v1_n6_700)*1e12'
.meas tran div_cycles_n6_700 param='(d2_n6_700-d1_n6_700)/tslow'
.meas tran am_n6_700 min v(sel_n6_700) from=3n to={tlaunch}
.meas tran sel_align_min_mv_n6_700 param='am_n6_700*1e3'
.meas tran fm_n6_700 max v(fbwin_n6_700) from=3n to={tlaunch+5*tslow}
.meas tran fbwin_align_max_mv_n6_700 param='fm_n6_700*1e3'
.meas tran sa_n6_700 max v(sel_n6_700) from={tlaunch+1.25*tslow} to={tlaunch+6*tslow-0.6*tslow}
.meas tran sb_n6_700 max v(sel_n6_700) from={tlaunch+6*tslow+0.5*tslow} to={tlaunch+2*6*tslow-0.6*tslow}
.meas tran sel_stray_mv_n6_700 param='max(sa_n6_700,sb_n6_700)*1e3'
.meas tran ia_n6_700 avg i(vreg_n6_700) from={tlaunch+tslow} to={tlaunch+tslow+2*6*tslow}
.meas tran power_uw_n6_700 param='-ia_n6_700*vdd*1e6'
* n7_700
.meas tran o1_n7_700 when v(sel_n7_700)={vring/2} rise=1 td={tlaunch}
.meas tran o2_n7_700 when v(sel_n7_700)={vring/2} rise=2 td={tlaunch}
.meas tran c0_n7_700 when v(sel_n7_700)={vring/2} fall=1 td={tlaunch}
.meas tran c1_n7_700 when v(sel_n7_700)={vring/2} fall=2 td={tlaunch}
.meas tran w1_n7_700 when v(fbwin_n7_700)={vring/2} rise=1 td={tlaunch}
.meas tran v1_n7_700 when v(fbwin_n7_700)={vring/2} fall=1 td={tlaunch}
.meas tran d1_n7_700 when v(div_n7_700)={vring/2} rise=1 td={tlaunch}
.meas tran d2_n7_700 when v(div_n7_700)={vring/2} rise=2 td={tlaunch}
.meas tran count_n7_700 param='(o2_n7_700-o1_n7_700)/tslow'
.meas tran sel_open_ps_n7_700 param='(o1_n7_700-(tlaunch+7*tslow-tslow/2))*1e12'
.meas tran sel_close_ps_n7_700 param='(c1_n7_700-(tlaunch+7*tslow))*1e12'
.meas tran sel_width_ps_n7_700 param='(c1_n7_700-o1_n7_700)*1e12'
.meas tran sel_lead_ps_n7_700 param='(tlaunch+7*tslow-o1_n7_700)*1e12'
.meas tran sel_lag_ps_n7_700 param='(c1_n7_700-(tlaunch+7*tslow))*1e12'
.meas tran launch_close_ps_n7_700 param='(c0_n7_700-(tlaunch+tslow/4))*1e12'
.meas tran first_count_n7_700 param='(o1_n7_700-sel_open_ps_n7_700*1e-12-tlaunch+tslow/2)/tslow'
.meas tran fbwin_rise_margin_ps_n7_700 param='(tlaunch+7*tslow-tslow/4-w1_n7_700)*1e12'
.meas tran fbwin_fall_margin_ps_n7_700 param='(v1_n7_700-(tlaunch+7*tslow+tslow/4))*1e12'
.meas tran fbwin_next_margin_ps_n7_700 param='(tlaunch+7*tslow+tslow-v1_n7_700)*1e12'
.meas tran div_cycles_n7_700 param='(d2_n7_700-d1_n7_700)/tslow'
.meas tran am_n7_700 min v(sel_n7_700) from=3n to={tlaunch}
.meas tran sel_align_min_mv_n7_700 param='am_n7_700*1e3'
.meas tran fm_n7_700 max v(fbwin_n7_700) from=3n to={tlaunch+6*tslow}
.meas tran fbwin_align_max_mv_n7_700 param='fm_n7_700*1e3'
.meas tran sa_n7_700 max v(sel_n7_700) from={tlaunch+1.25*tslow} to={tlaunch+7*tslow-0.6*tslow}
.meas tran sb_n7_700 max v(sel_n7_700) from={tlaunch+7*tslow+0.5*tslow} to={tlaunch+2*7*tslow-0.6*tslow}
.meas tran sel_stray_mv_n7_700 param='max(sa_n7_700,sb_n7_700)*1e3'
.meas tran ia_n7_700 avg i(vreg_n7_700) from={tlaunch+tslow} to={tlaunch+tslow+2*7*tslow}
.meas tran power_uw_n7_700 param='-ia_n7_700*vdd*1e6'
* n5_fast
.meas tran o1_n5_fast when v(sel_n5_fast)={vring/2} rise=1 td={tlaunch}
.meas tran o2_n5_fast when v(sel_n5_fast)={vring/2} rise=2 td={tlaunch}
.meas tran c0_n5_fast when v(sel_n5_fast)={vring/2} fall=1 td={tlaunch}
.meas tran c1_n5_fast when v(sel_n5_fast)={vring/2} fall=2 td={tlaunch}
.meas tran w1_n5_fast when v(fbwin_n5_fast)={vring/2} rise=1 td={tlaunch}
.meas tran v1_n5_fast when v(fbwin_n5_fast)={vring/2} fall=1 td={tlaunch}
.meas tran d1_n5_fast when v(div_n5_fast)={vring/2} rise=1 td={tlaunch}
.meas tran d2_n5_fast when v(div_n5_fast)={vring/2} rise=2 td={tlaunch}
.meas tran count_n5_fast param='(o2_n5_fast-o1_n5_fast)/tfast'
.meas tran sel_open_ps_n5_fast param='(o1_n5_fast-(tlaunch+5*tfast-tfast/2))*1e12'
.meas tran sel_close_ps_n5_fast param='(c1_n5_fast-(tlaunch+5*tfast))*1e12'
.meas tran sel_width_ps_n5_fast param='(c1_n5_fast-o1_n5_fast)*1e12'
.meas tran sel_lead_ps_n5_fast param='(tlaunch+5*tfast-o1_n5_fast)*1e12'
.meas tran sel_lag_ps_n5_fast param='(c1_n5_fast-(tlaunch+5*tfast))*1e12'
.meas tran launch_close_ps_n5_fast param='(c0_n5_fast-(tlaunch+tfast/4))*1e12'
.meas tran first_count_n5_fast param='(o1_n5_fast-sel_open_ps_n5_fast*1e-12-tlaunch+tfast/2)/tfast'
.meas tran fbwin_rise_margin_ps_n5_fast param='(tlaunch+5*tfast-tfast/4-w1_n5_fast)*1e12'
.meas tran fbwin_fall_margin_ps_n5_fast param='(v1_n5_fast-(tlaunch+5*tfast+tfast/4))*1e12'
.meas tran fbwin_next_margin_ps_n5_fast param='(tlaunch+5*tfast+tfast-v1_n5_fast)*1e12'
.meas tran div_cycles_n5_fast param='(d2_n5_fast-d1_n5_fast)/tfast'
.meas tran am_n5_fast min v(sel_n5_fast) from=3n to={tlaunch}
.meas tran sel_align_min_mv_n5_fast param='am_n5_fast*1e3'
.meas tran fm_n5_fast max v(fbwin_n5_fast) from=3n to={tlaunch+4*tfast}
.meas tran fbwin_align_max_mv_n5_fast param='fm_n5_fast*1e3'
.meas tran sa_n5_fast max v(sel_n5_fast) from={tlaunch+1.25*tfast} to={tlaunch+5*tfast-0.6*tfast}
.meas tran sb_n5_fast max v(sel_n5_fast) from={tlaunch+5*tfast+0.5*tfast} to={tlaunch+2*5*tfast-0.6*tfast}
.meas tran sel_stray_mv_n5_fast param='max(sa_n5_fast,sb_n5_fast)*1e3'
.meas tran ia_n5_fast avg i(vreg_n5_fast) from={tlaunch+tfast} to={tlaunch+tfast+2*5*tfast}
.meas tran power_uw_n5_fast param='-ia_n5_fast*vdd*1e6'
* n6_fast
.meas tran o1_n6_fast when v(sel_n6_fast)={vring/2} rise=1 td={tlaunch}
.meas tran o2_n6_fast when v(sel_n6_fast)={vring/2} rise=2 td={tlaunch}
.meas tran c0_n6_fast when v(sel_n6_fast)={vring/2} fall=1 td={tlaunch}
.meas tran c1_n6_fast when v(sel_n6_fast)={vring/2} fall=2 td={tlaunch}
.meas tran w1_n6_fast when v(fbwin_n6_fast)={vring/2} rise=1 td={tlaunch}
.meas tran v1_n6_fast when v(fbwin_n6_fast)={vring/2} fall=1 td={tlaunch}
.meas tran d1_n6_fast when v(div_n6_fast)={vring/2} rise=1 td={tlaunch}
.meas tran d2_n6_fast when v(div_n6_fast)={vring/2} rise=2 td={tlaunch}
.meas tran count_n6_fast param='(o2_n6_fast-o1_n6_fast)/tfast'
.meas tran sel_open_ps_n6_fast param='(o1_n6_fast-(tlaunch+6*tfast-tfast/2))*1e12'
.meas tran sel_close_ps_n6_fast param='(c1_n6_fast-(tlaunch+6*tfast))*1e12'
.meas tran sel_width_ps_n6_fast param='(c1_n6_fast-o1_n6_fast)*1e12'
.meas tran sel_lead_ps_n6_fast param='(tlaunch+6*tfast-o1_n6_fast)*1e12'
.meas tran sel_lag_ps_n6_fast param='(c1_n6_fast-(tlaunch+6*tfast))*1e12'
.meas tran launch_close_ps_n6_fast param='(c0_n6_fast-(tlaunch+tfast/4))*1e12'
.meas tran first_count_n6_fast param='(o1_n6_fast-sel_open_ps_n6_fast*1e-12-tlaunch+tfast/2)/tfast'
.meas tran fbwin_rise_margin_ps_n6_fast param='(tlaunch+6*tfast-tfast/4-w1_n6_fast)*1e12'
.meas tran fbwin_fall_margin_ps_n6_fast param='(v1_n6_fast-(tlaunch+6*tfast+tfast/4))*1e12'
.meas tran fbwin_next_margin_ps_n6_fast param='(tlaunch+6*tfast+tfast-v1_n6_fast)*1e12'
.meas tran div_cycles_n6_fast param='(d2_n6_fast-d1_n6_fast)/tfast'
.meas tran am_n6_fast min v(sel_n6_fast) from=3n to={tlaunch}
.meas tran sel_align_min_mv_n6_fast param='am_n6_fast*1e3'
.meas tran fm_n6_fast max v(fbwin_n6_fast) from=3n to={tlaunch+5*tfast}
.meas tran fbwin_align_max_mv_n6_fast param='fm_n6_fast*1e3'
.meas tran sa_n6_fast max v(sel_n6_fast) from={tlaunch+1.25*tfast} to={tlaunch+6*tfast-0.6*tfast}
.meas tran sb_n6_fast max v(sel_n6_fast) from={tlaunch+6*tfast+0.5*tfast} to={tlaunch+2*6*tfast-0.6*tfast}
.meas tran sel_stray_mv_n6_fast param='max(sa_n6_fast,sb_n6_fast)*1e3'
.meas tran ia_n6_fast avg i(vreg_n6_fast) from={tlaunch+tfast} to={tlaunch+tfast+2*6*tfast}
.meas tran power_uw_n6_fast param='-ia_n6_fast*vdd*1e6'
* n7_fast
.meas tran o1_n7_fast when v(sel_n7_fast)={vring/2} rise=1 td={tlaunch}
.meas tran o2_n7_fast when v(sel_n7_fast)={vring/2} rise=2 td={tlaunch}
.meas tran c0_n7_fast when v(sel_n7_fast)={vring/2} fall=1 td={tlaunch}
.meas tran c1_n7_fast when v(sel_n7_fast)={vring/2} fall=2 td={tlaunch}
.meas tran w1_n7_fast when v(fbwin_n7_fast)={vring/2} rise=1 td={tlaunch}
.meas tran v1_n7_fast when v(fbwin_n7_fast)={vring/2} fall=1 td={tlaunch}
.meas tran d1_n7_fast when v(div_n7_fast)={vring/2} rise=1 td={tlaunch}
.meas tran d2_n7_fast when v(div_n7_fast)={vring/2} rise=2 td={tlaunch}
.meas tran count_n7_fast param='(o2_n7_fast-o1_n7_fast)/tfast'
.meas tran sel_open_ps_n7_fast param='(o1_n7_fast-(tlaunch+7*tfast-tfast/2))*1e12'
.meas tran sel_close_ps_n7_fast param='(c1_n7_fast-(tlaunch+7*tfast))*1e12'
.meas tran sel_width_ps_n7_fast param='(c1_n7_fast-o1_n7_fast)*1e12'
.meas tran sel_lead_ps_n7_fast param='(tlaunch+7*tfast-o1_n7_fast)*1e12'
.meas tran sel_lag_ps_n7_fast param='(c1_n7_fast-(tlaunch+7*tfast))*1e12'
.meas tran launch_close_ps_n7_fast param='(c0_n7_fast-(tlaunch+tfast/4))*1e12'
.meas tran first_count_n7_fast param='(o1_n7_fast-sel_open_ps_n7_fast*1e-12-tlaunch+tfast/2)/tfast'
.meas tran fbwin_rise_margin_ps_n7_fast param='(tlaunch+7*tfast-tfast/4-w1_n7_fast)*1e12'
.meas tran fbwin_fall_margin_ps_n7_fast param='(v1_n7_fast-(tlaunch+7*tfast+tfast/4))*1e12'
.meas tran fbwin_next_margin_ps_n7_fast param='(tlaunch+7*tfast+tfast-v1_n7_fast)*1e12'
.meas tran div_cycles_n7_fast param='(d2_n7_fast-d1_n7_fast)/tfast'
.meas tran am_n7_fast min v(sel_n7_fast) from=3n to={tlaunch}
.meas tran sel_align_min_mv_n7_fast param='am_n7_fast*1e3'
.meas tran fm_n7_fast max v(fbwin_n7_fast) from=3n to={tlaunch+6*tfast}
.meas tran fbwin_align_max_mv_n7_fast param='fm_n7_fast*1e3'
.meas tran sa_n7_fast max v(sel_n7_fast) from={tlaunch+1.25*tfast} to={tlaunch+7*tfast-0.6*tfast}
.meas tran sb_n7_fast max v(sel_n7_fast) from={tlaunch+7*tfast+0.5*tfast} to={tlaunch+2*7*tfast-0.6*tfast}
.meas tran sel_stray_mv_n7_fast param='max(sa_n7_fast,sb_n7_fast)*1e3'
.meas tran ia_n7_fast avg i(vreg_n7_fast) from={tlaunch+tfast} to={tlaunch+tfast+2*7*tfast}
.meas tran power_uw_n7_fast param='-ia_n7_fast*vdd*1e6'
.meas tran free_d1 when v(div_free)={vring/2} rise=3
.meas tran free_d2 when v(div_free)={vring/2} rise=4
.meas tran free_div_cycles param='(free_d2-free_d1)/tslow'
.meas tran free_sel_max max v(sel_free) from=5n to={tstop}
.meas tran free_sel_max_mv param='free_sel_max*1e3'
.meas tran free_fbwin_max max v(fbwin_free) from=5n to={tstop}
.meas tran free_fbwin_max_mv param='free_fbwin_max*1e3'
.end
