tspc counter on ideal taps at 700 mhz and at the fastest ring rate, n of 5, 6 and 7
* fastest ring at the corner: band 0 at low vctrl, 1.8 ghz at ff, 1.25 at tt, 1 ghz at ss
.param fslow=700e6 ffast={vring > 1.52 ? 1.8e9 : (vring < 1.48 ? 1.0e9 : 1.25e9)}
.param tslow={1/fslow} tfast={1/ffast}
* tap buffer delay behind its ring node, as the selmargin bench finds it in the analog top
.param dtap={vring > 1.52 ? 210p : (vring < 1.48 ? 280p : 240p)}
* reference edges at 2, 7, 12 and 17 ns under align; align falls in the low half and the
* edge at 22 ns launches the ring
.param tlaunch=22n trelease=19n edge=40p raw_edge=150p

* The ring as the counter sees it. Under align stage k follows the reference k/8 of a period
* late; from the launch it runs free, stage k rising at tlaunch + k t/8 + m t. start is stage
* one's raw node (out1_p), the taps lag their nodes by dtap: clk ph0 (out4_n, the feedback node,
* rising at tlaunch + m t), early tap ph3 (out3_p) and late tap ph7 (out3_n), an eighth of a
* period ahead of the feedback edge's taps. Each wave is an aligned part and a free part in series.
.subckt ideal_ring start clk early late params: t=1n
vstart_al start_al 0 pwl(0 0 {2n+t/8-raw_edge/2} 0 {2n+t/8+raw_edge/2} {vring} {7n+t/8-raw_edge/2} {vring} {7n+t/8+raw_edge/2} 0 {12n+t/8-raw_edge/2} 0 {12n+t/8+raw_edge/2} {vring} {17n+t/8-raw_edge/2} {vring} {17n+t/8+raw_edge/2} 0)
vstart_run start start_al pulse(0 {vring} {tlaunch+t/8-raw_edge/2} {raw_edge} {raw_edge} {t/2-raw_edge} {t})
vclk_al clk_al 0 pwl(0 {vring} {2n+4*t/8+dtap-edge/2} {vring} {2n+4*t/8+dtap+edge/2} 0 {7n+4*t/8+dtap-edge/2} 0 {7n+4*t/8+dtap+edge/2} {vring} {12n+4*t/8+dtap-edge/2} {vring} {12n+4*t/8+dtap+edge/2} 0 {17n+4*t/8+dtap-edge/2} 0 {17n+4*t/8+dtap+edge/2} {vring})
vclk_run clk clk_al pulse(0 {-vring} {tlaunch+4*t/8+dtap-edge/2} {edge} {edge} {t/2-edge} {t})
vearly_al early_al 0 pwl(0 0 {2n+3*t/8+dtap-edge/2} 0 {2n+3*t/8+dtap+edge/2} {vring} {7n+3*t/8+dtap-edge/2} {vring} {7n+3*t/8+dtap+edge/2} 0 {12n+3*t/8+dtap-edge/2} 0 {12n+3*t/8+dtap+edge/2} {vring} {17n+3*t/8+dtap-edge/2} {vring} {17n+3*t/8+dtap+edge/2} 0)
vearly_run early early_al pulse(0 {vring} {tlaunch+3*t/8+dtap-edge/2} {edge} {edge} {t/2-edge} {t})
vlate_al late_al 0 pwl(0 {vring} {2n+3*t/8+dtap-edge/2} {vring} {2n+3*t/8+dtap+edge/2} 0 {7n+3*t/8+dtap-edge/2} 0 {7n+3*t/8+dtap+edge/2} {vring} {12n+3*t/8+dtap-edge/2} {vring} {12n+3*t/8+dtap+edge/2} 0 {17n+3*t/8+dtap-edge/2} 0 {17n+3*t/8+dtap+edge/2} {vring})
vlate_run late late_al pulse(0 {-vring} {tlaunch+3*t/8+dtap-edge/2} {edge} {edge} {t/2-edge} {t})
.ends ideal_ring

* a ring stopped from t = 0 that first moves on the launch, as in the loop bench: no clk edge
* reaches the counter under align. Stopped with stage one low, ph0 to ph3 sit at 1, 0, 0, 0 and
* ph4 to ph7 at 0, 1, 1, 1, so clk (ph0) and the late tap (ph7) are high and the early tap (ph3)
* low until the launch
.subckt stopped_ring start clk early late params: t=1n
vstart_al start_al 0 0
vstart_run start start_al pulse(0 {vring} {tlaunch+t/8-raw_edge/2} {raw_edge} {raw_edge} {t/2-raw_edge} {t})
vclk_al clk_al 0 {vring}
vclk_run clk clk_al pulse(0 {-vring} {tlaunch+4*t/8+dtap-edge/2} {edge} {edge} {t/2-edge} {t})
vearly_al early_al 0 0
vearly_run early early_al pulse(0 {vring} {tlaunch+3*t/8+dtap-edge/2} {edge} {edge} {t/2-edge} {t})
vlate_al late_al 0 {vring}
vlate_run late late_al pulse(0 {-vring} {tlaunch+3*t/8+dtap-edge/2} {edge} {edge} {t/2-edge} {t})
.ends stopped_ring

* a ring running from t = 0, for the band search: no align, injection off
.subckt free_ring start clk early late params: t=1n
vstart start 0 pulse(0 {vring} {t+t/8-raw_edge/2} {raw_edge} {raw_edge} {t/2-raw_edge} {t})
vclk clk 0 pulse({vring} 0 {t+4*t/8+dtap-edge/2} {edge} {edge} {t/2-edge} {t})
vearly early 0 pulse(0 {vring} {t+3*t/8+dtap-edge/2} {edge} {edge} {t/2-edge} {t})
vlate late 0 pulse({vring} 0 {t+3*t/8+dtap-edge/2} {edge} {edge} {t/2-edge} {t})
.ends free_ring

* align, and the control levels of the logic
valign align 0 pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)
vlow low 0 0
vhigh high 0 {vdd}

* one counter per case, each on its own rail; taps through the tap buffers' output resistance,
* start straight from the ring node, with stage one's own resistance
xn5_700_ring start_n5_700 clk_n5_700_t early_n5_700_t late_n5_700_t ideal_ring t={tslow}
vreg_n5_700 rail_n5_700 0 {vring}
rreg_n5_700 rail_n5_700 vreg_n5_700 2
rstart_n5_700 start_n5_700 s_n5_700 1k
rclk_n5_700 clk_n5_700_t clk_n5_700 300
rearly_n5_700 early_n5_700_t early_n5_700 300
rlate_n5_700 late_n5_700_t late_n5_700 300
xn5_700 clk_n5_700 early_n5_700 late_n5_700 s_n5_700 low low align high sel_n5_700 fbwin_n5_700 div_n5_700 vreg_n5_700 0 tspc_counter
csel_n5_700 sel_n5_700 0 25f $ mux select gates
cfbwin_n5_700 fbwin_n5_700 0 3f $ detector enable
cdiv_n5_700 div_n5_700 0 5f $ level shifter input
xn6_700_ring start_n6_700 clk_n6_700_t early_n6_700_t late_n6_700_t ideal_ring t={tslow}
vreg_n6_700 rail_n6_700 0 {vring}
rreg_n6_700 rail_n6_700 vreg_n6_700 2
rstart_n6_700 start_n6_700 s_n6_700 1k
rclk_n6_700 clk_n6_700_t clk_n6_700 300
rearly_n6_700 early_n6_700_t early_n6_700 300
rlate_n6_700 late_n6_700_t late_n6_700 300
xn6_700 clk_n6_700 early_n6_700 late_n6_700 s_n6_700 high low align high sel_n6_700 fbwin_n6_700 div_n6_700 vreg_n6_700 0 tspc_counter
csel_n6_700 sel_n6_700 0 25f $ mux select gates
cfbwin_n6_700 fbwin_n6_700 0 3f $ detector enable
cdiv_n6_700 div_n6_700 0 5f $ level shifter input
xn7_700_ring start_n7_700 clk_n7_700_t early_n7_700_t late_n7_700_t ideal_ring t={tslow}
vreg_n7_700 rail_n7_700 0 {vring}
rreg_n7_700 rail_n7_700 vreg_n7_700 2
rstart_n7_700 start_n7_700 s_n7_700 1k
rclk_n7_700 clk_n7_700_t clk_n7_700 300
rearly_n7_700 early_n7_700_t early_n7_700 300
rlate_n7_700 late_n7_700_t late_n7_700 300
xn7_700 clk_n7_700 early_n7_700 late_n7_700 s_n7_700 low high align high sel_n7_700 fbwin_n7_700 div_n7_700 vreg_n7_700 0 tspc_counter
csel_n7_700 sel_n7_700 0 25f $ mux select gates
cfbwin_n7_700 fbwin_n7_700 0 3f $ detector enable
cdiv_n7_700 div_n7_700 0 5f $ level shifter input
xn5_fast_ring start_n5_fast clk_n5_fast_t early_n5_fast_t late_n5_fast_t ideal_ring t={tfast}
vreg_n5_fast rail_n5_fast 0 {vring}
rreg_n5_fast rail_n5_fast vreg_n5_fast 2
rstart_n5_fast start_n5_fast s_n5_fast 1k
rclk_n5_fast clk_n5_fast_t clk_n5_fast 300
rearly_n5_fast early_n5_fast_t early_n5_fast 300
rlate_n5_fast late_n5_fast_t late_n5_fast 300
xn5_fast clk_n5_fast early_n5_fast late_n5_fast s_n5_fast low low align high sel_n5_fast fbwin_n5_fast div_n5_fast vreg_n5_fast 0 tspc_counter
csel_n5_fast sel_n5_fast 0 25f $ mux select gates
cfbwin_n5_fast fbwin_n5_fast 0 3f $ detector enable
cdiv_n5_fast div_n5_fast 0 5f $ level shifter input
xn6_fast_ring start_n6_fast clk_n6_fast_t early_n6_fast_t late_n6_fast_t ideal_ring t={tfast}
vreg_n6_fast rail_n6_fast 0 {vring}
rreg_n6_fast rail_n6_fast vreg_n6_fast 2
rstart_n6_fast start_n6_fast s_n6_fast 1k
rclk_n6_fast clk_n6_fast_t clk_n6_fast 300
rearly_n6_fast early_n6_fast_t early_n6_fast 300
rlate_n6_fast late_n6_fast_t late_n6_fast 300
xn6_fast clk_n6_fast early_n6_fast late_n6_fast s_n6_fast high low align high sel_n6_fast fbwin_n6_fast div_n6_fast vreg_n6_fast 0 tspc_counter
csel_n6_fast sel_n6_fast 0 25f $ mux select gates
cfbwin_n6_fast fbwin_n6_fast 0 3f $ detector enable
cdiv_n6_fast div_n6_fast 0 5f $ level shifter input
xn7_fast_ring start_n7_fast clk_n7_fast_t early_n7_fast_t late_n7_fast_t ideal_ring t={tfast}
vreg_n7_fast rail_n7_fast 0 {vring}
rreg_n7_fast rail_n7_fast vreg_n7_fast 2
rstart_n7_fast start_n7_fast s_n7_fast 1k
rclk_n7_fast clk_n7_fast_t clk_n7_fast 300
rearly_n7_fast early_n7_fast_t early_n7_fast 300
rlate_n7_fast late_n7_fast_t late_n7_fast 300
xn7_fast clk_n7_fast early_n7_fast late_n7_fast s_n7_fast low high align high sel_n7_fast fbwin_n7_fast div_n7_fast vreg_n7_fast 0 tspc_counter
csel_n7_fast sel_n7_fast 0 25f $ mux select gates
cfbwin_n7_fast fbwin_n7_fast 0 3f $ detector enable
cdiv_n7_fast div_n7_fast 0 5f $ level shifter input
* the ring sweep's start: align with injection off; sel held, released by start, div counts
xsweep_ring start_sweep clk_sweep_t early_sweep_t late_sweep_t ideal_ring t={tslow}
vreg_sweep rail_sweep 0 {vring}
rreg_sweep rail_sweep vreg_sweep 2
rstart_sweep start_sweep s_sweep 1k
rclk_sweep clk_sweep_t clk_sweep 300
rearly_sweep early_sweep_t early_sweep 300
rlate_sweep late_sweep_t late_sweep 300
xsweep clk_sweep early_sweep late_sweep s_sweep low high align low sel_sweep fbwin_sweep div_sweep vreg_sweep 0 tspc_counter
csel_sweep sel_sweep 0 25f $ mux select gates
cfbwin_sweep fbwin_sweep 0 3f $ detector enable
cdiv_sweep div_sweep 0 5f $ level shifter input
* align over a ring that never moved: the aligned state must hold without a clk edge
xn7_cold_ring start_n7_cold clk_n7_cold_t early_n7_cold_t late_n7_cold_t stopped_ring t={tslow}
vreg_n7_cold rail_n7_cold 0 {vring}
rreg_n7_cold rail_n7_cold vreg_n7_cold 2
rstart_n7_cold start_n7_cold s_n7_cold 1k
rclk_n7_cold clk_n7_cold_t clk_n7_cold 300
rearly_n7_cold early_n7_cold_t early_n7_cold 300
rlate_n7_cold late_n7_cold_t late_n7_cold 300
xn7_cold clk_n7_cold early_n7_cold late_n7_cold s_n7_cold low high align high sel_n7_cold fbwin_n7_cold div_n7_cold vreg_n7_cold 0 tspc_counter
csel_n7_cold sel_n7_cold 0 25f $ mux select gates
cfbwin_n7_cold fbwin_n7_cold 0 3f $ detector enable
cdiv_n7_cold div_n7_cold 0 5f $ level shifter input
* the band search: no align, injection off, a ring running from t = 0; sel and fbwin stay low
xfree_ring start_free clk_free_t early_free_t late_free_t free_ring t={tslow}
vreg_free rail_free 0 {vring}
rreg_free rail_free vreg_free 2
rstart_free start_free s_free 1k
rclk_free clk_free_t clk_free 300
rearly_free early_free_t early_free 300
rlate_free late_free_t late_free 300
xfree clk_free early_free late_free s_free low high low low sel_free fbwin_free div_free vreg_free 0 tspc_counter
csel_free sel_free 0 25f $ mux select gates
cfbwin_free fbwin_free 0 3f $ detector enable
cdiv_free div_free 0 5f $ level shifter input

.param tstop={tlaunch + 22*tslow}
.options method=trap
.tran 5p {tstop}

* launch: sel closes after stage one rises (start at tlaunch + t/8), long before the ring's
* first feedback edge at the mux (tlaunch + t/2). Windows k = 1, 2 after the launch replace the
* feedback edges at tlaunch + k n t; they open on the early tap (ph3, five eighths of a period
* before the edge) and close on the late tap (ph7, an eighth before), both dtap behind their ring
* node; sel must stay low between the windows, measured from half a period after a window's late
* tap edge (tlaunch + k n t - t/8 + dtap) to 0.2 t before the next window's early tap edge. fbwin
* falls on the clk edge (ph0) that carries the window's feedback edge to the detector;
* fbwin_hold_ps is its fall behind that edge at the counter's clk pin.
* n5_700
.meas tran c0_n5_700 when v(sel_n5_700)={vring/2} fall=1 td={tlaunch}
.meas tran launch_release_ps_n5_700 param='(c0_n5_700-(tlaunch+tslow/8))*1e12'
.meas tran launch_sel_close_ps_n5_700 param='(c0_n5_700-tlaunch)*1e12'
.meas tran launch_margin_ps_n5_700 param='(tlaunch+tslow/2-c0_n5_700)*1e12'
.meas tran am_n5_700 min v(sel_n5_700) from=3n to={tlaunch}
.meas tran sel_align_min_mv_n5_700 param='am_n5_700*1e3'
.meas tran d1_n5_700 when v(div_n5_700)={vring/2} rise=1 td={tlaunch}
.meas tran d2_n5_700 when v(div_n5_700)={vring/2} rise=2 td={tlaunch}
.meas tran div_cycles_n5_700 param='(d2_n5_700-d1_n5_700)/tslow'
.meas tran o1_n5_700 when v(sel_n5_700)={vring/2} rise=1 td={tlaunch}
.meas tran o2_n5_700 when v(sel_n5_700)={vring/2} rise=2 td={tlaunch}
.meas tran c1_n5_700 when v(sel_n5_700)={vring/2} fall=2 td={tlaunch}
.meas tran w1_n5_700 when v(fbwin_n5_700)={vring/2} rise=1 td={tlaunch}
.meas tran v1_n5_700 when v(fbwin_n5_700)={vring/2} fall=1 td={tlaunch}
.meas tran count_n5_700 param='(o2_n5_700-o1_n5_700)/tslow'
.meas tran first_window_cycles_n5_700 param='(c1_n5_700-tlaunch)/tslow'
.meas tran sel_lead_ps_n5_700 param='(tlaunch+5*tslow-o1_n5_700)*1e12'
.meas tran sel_lag_ps_n5_700 param='(c1_n5_700-(tlaunch+5*tslow))*1e12'
.meas tran sel_width_ps_n5_700 param='(c1_n5_700-o1_n5_700)*1e12'
.meas tran sel_width_minus_half_ps_n5_700 param='(c1_n5_700-o1_n5_700-tslow/2)*1e12'
.meas tran fbwin_rise_margin_ps_n5_700 param='(tlaunch+5*tslow-tslow/4-w1_n5_700)*1e12'
.meas tran fbwin_fall_margin_ps_n5_700 param='(v1_n5_700-(tlaunch+5*tslow+tslow/4))*1e12'
.meas tran fbwin_next_margin_ps_n5_700 param='(tlaunch+5*tslow+tslow-v1_n5_700)*1e12'
.meas tran k1_n5_700 when v(clk_n5_700)={vring/2} rise=5 td={tlaunch}
.meas tran fbwin_hold_ps_n5_700 param='(v1_n5_700-k1_n5_700)*1e12'
.meas tran fm_n5_700 max v(fbwin_n5_700) from=3n to={tlaunch+4*tslow}
.meas tran fbwin_align_max_mv_n5_700 param='fm_n5_700*1e3'
.meas tran sa_n5_700 max v(sel_n5_700) from={tlaunch+dtap+3*tslow/8} to={tlaunch+5*tslow+dtap-0.825*tslow}
.meas tran sb_n5_700 max v(sel_n5_700) from={tlaunch+5*tslow+dtap+3*tslow/8} to={tlaunch+2*5*tslow+dtap-0.825*tslow}
.meas tran sel_stray_mv_n5_700 param='max(sa_n5_700,sb_n5_700)*1e3'
.meas tran ia_n5_700 avg i(vreg_n5_700) from={tlaunch+tslow} to={tlaunch+tslow+2*5*tslow}
.meas tran power_uw_n5_700 param='-ia_n5_700*vdd*1e6'
* n6_700
.meas tran c0_n6_700 when v(sel_n6_700)={vring/2} fall=1 td={tlaunch}
.meas tran launch_release_ps_n6_700 param='(c0_n6_700-(tlaunch+tslow/8))*1e12'
.meas tran launch_sel_close_ps_n6_700 param='(c0_n6_700-tlaunch)*1e12'
.meas tran launch_margin_ps_n6_700 param='(tlaunch+tslow/2-c0_n6_700)*1e12'
.meas tran am_n6_700 min v(sel_n6_700) from=3n to={tlaunch}
.meas tran sel_align_min_mv_n6_700 param='am_n6_700*1e3'
.meas tran d1_n6_700 when v(div_n6_700)={vring/2} rise=1 td={tlaunch}
.meas tran d2_n6_700 when v(div_n6_700)={vring/2} rise=2 td={tlaunch}
.meas tran div_cycles_n6_700 param='(d2_n6_700-d1_n6_700)/tslow'
.meas tran o1_n6_700 when v(sel_n6_700)={vring/2} rise=1 td={tlaunch}
.meas tran o2_n6_700 when v(sel_n6_700)={vring/2} rise=2 td={tlaunch}
.meas tran c1_n6_700 when v(sel_n6_700)={vring/2} fall=2 td={tlaunch}
.meas tran w1_n6_700 when v(fbwin_n6_700)={vring/2} rise=1 td={tlaunch}
.meas tran v1_n6_700 when v(fbwin_n6_700)={vring/2} fall=1 td={tlaunch}
.meas tran count_n6_700 param='(o2_n6_700-o1_n6_700)/tslow'
.meas tran first_window_cycles_n6_700 param='(c1_n6_700-tlaunch)/tslow'
.meas tran sel_lead_ps_n6_700 param='(tlaunch+6*tslow-o1_n6_700)*1e12'
.meas tran sel_lag_ps_n6_700 param='(c1_n6_700-(tlaunch+6*tslow))*1e12'
.meas tran sel_width_ps_n6_700 param='(c1_n6_700-o1_n6_700)*1e12'
.meas tran sel_width_minus_half_ps_n6_700 param='(c1_n6_700-o1_n6_700-tslow/2)*1e12'
.meas tran fbwin_rise_margin_ps_n6_700 param='(tlaunch+6*tslow-tslow/4-w1_n6_700)*1e12'
.meas tran fbwin_fall_margin_ps_n6_700 param='(v1_n6_700-(tlaunch+6*tslow+tslow/4))*1e12'
.meas tran fbwin_next_margin_ps_n6_700 param='(tlaunch+6*tslow+tslow-v1_n6_700)*1e12'
.meas tran k1_n6_700 when v(clk_n6_700)={vring/2} rise=6 td={tlaunch}
.meas tran fbwin_hold_ps_n6_700 param='(v1_n6_700-k1_n6_700)*1e12'
.meas tran fm_n6_700 max v(fbwin_n6_700) from=3n to={tlaunch+5*tslow}
.meas tran fbwin_align_max_mv_n6_700 param='fm_n6_700*1e3'
.meas tran sa_n6_700 max v(sel_n6_700) from={tlaunch+dtap+3*tslow/8} to={tlaunch+6*tslow+dtap-0.825*tslow}
.meas tran sb_n6_700 max v(sel_n6_700) from={tlaunch+6*tslow+dtap+3*tslow/8} to={tlaunch+2*6*tslow+dtap-0.825*tslow}
.meas tran sel_stray_mv_n6_700 param='max(sa_n6_700,sb_n6_700)*1e3'
.meas tran ia_n6_700 avg i(vreg_n6_700) from={tlaunch+tslow} to={tlaunch+tslow+2*6*tslow}
.meas tran power_uw_n6_700 param='-ia_n6_700*vdd*1e6'
* n7_700
.meas tran c0_n7_700 when v(sel_n7_700)={vring/2} fall=1 td={tlaunch}
.meas tran launch_release_ps_n7_700 param='(c0_n7_700-(tlaunch+tslow/8))*1e12'
.meas tran launch_sel_close_ps_n7_700 param='(c0_n7_700-tlaunch)*1e12'
.meas tran launch_margin_ps_n7_700 param='(tlaunch+tslow/2-c0_n7_700)*1e12'
.meas tran am_n7_700 min v(sel_n7_700) from=3n to={tlaunch}
.meas tran sel_align_min_mv_n7_700 param='am_n7_700*1e3'
.meas tran d1_n7_700 when v(div_n7_700)={vring/2} rise=1 td={tlaunch}
.meas tran d2_n7_700 when v(div_n7_700)={vring/2} rise=2 td={tlaunch}
.meas tran div_cycles_n7_700 param='(d2_n7_700-d1_n7_700)/tslow'
.meas tran o1_n7_700 when v(sel_n7_700)={vring/2} rise=1 td={tlaunch}
.meas tran o2_n7_700 when v(sel_n7_700)={vring/2} rise=2 td={tlaunch}
.meas tran c1_n7_700 when v(sel_n7_700)={vring/2} fall=2 td={tlaunch}
.meas tran w1_n7_700 when v(fbwin_n7_700)={vring/2} rise=1 td={tlaunch}
.meas tran v1_n7_700 when v(fbwin_n7_700)={vring/2} fall=1 td={tlaunch}
.meas tran count_n7_700 param='(o2_n7_700-o1_n7_700)/tslow'
.meas tran first_window_cycles_n7_700 param='(c1_n7_700-tlaunch)/tslow'
.meas tran sel_lead_ps_n7_700 param='(tlaunch+7*tslow-o1_n7_700)*1e12'
.meas tran sel_lag_ps_n7_700 param='(c1_n7_700-(tlaunch+7*tslow))*1e12'
.meas tran sel_width_ps_n7_700 param='(c1_n7_700-o1_n7_700)*1e12'
.meas tran sel_width_minus_half_ps_n7_700 param='(c1_n7_700-o1_n7_700-tslow/2)*1e12'
.meas tran fbwin_rise_margin_ps_n7_700 param='(tlaunch+7*tslow-tslow/4-w1_n7_700)*1e12'
.meas tran fbwin_fall_margin_ps_n7_700 param='(v1_n7_700-(tlaunch+7*tslow+tslow/4))*1e12'
.meas tran fbwin_next_margin_ps_n7_700 param='(tlaunch+7*tslow+tslow-v1_n7_700)*1e12'
.meas tran k1_n7_700 when v(clk_n7_700)={vring/2} rise=7 td={tlaunch}
.meas tran fbwin_hold_ps_n7_700 param='(v1_n7_700-k1_n7_700)*1e12'
.meas tran fm_n7_700 max v(fbwin_n7_700) from=3n to={tlaunch+6*tslow}
.meas tran fbwin_align_max_mv_n7_700 param='fm_n7_700*1e3'
.meas tran sa_n7_700 max v(sel_n7_700) from={tlaunch+dtap+3*tslow/8} to={tlaunch+7*tslow+dtap-0.825*tslow}
.meas tran sb_n7_700 max v(sel_n7_700) from={tlaunch+7*tslow+dtap+3*tslow/8} to={tlaunch+2*7*tslow+dtap-0.825*tslow}
.meas tran sel_stray_mv_n7_700 param='max(sa_n7_700,sb_n7_700)*1e3'
.meas tran ia_n7_700 avg i(vreg_n7_700) from={tlaunch+tslow} to={tlaunch+tslow+2*7*tslow}
.meas tran power_uw_n7_700 param='-ia_n7_700*vdd*1e6'
* n5_fast
.meas tran c0_n5_fast when v(sel_n5_fast)={vring/2} fall=1 td={tlaunch}
.meas tran launch_release_ps_n5_fast param='(c0_n5_fast-(tlaunch+tfast/8))*1e12'
.meas tran launch_sel_close_ps_n5_fast param='(c0_n5_fast-tlaunch)*1e12'
.meas tran launch_margin_ps_n5_fast param='(tlaunch+tfast/2-c0_n5_fast)*1e12'
.meas tran am_n5_fast min v(sel_n5_fast) from=3n to={tlaunch}
.meas tran sel_align_min_mv_n5_fast param='am_n5_fast*1e3'
.meas tran d1_n5_fast when v(div_n5_fast)={vring/2} rise=1 td={tlaunch}
.meas tran d2_n5_fast when v(div_n5_fast)={vring/2} rise=2 td={tlaunch}
.meas tran div_cycles_n5_fast param='(d2_n5_fast-d1_n5_fast)/tfast'
.meas tran o1_n5_fast when v(sel_n5_fast)={vring/2} rise=1 td={tlaunch}
.meas tran o2_n5_fast when v(sel_n5_fast)={vring/2} rise=2 td={tlaunch}
.meas tran c1_n5_fast when v(sel_n5_fast)={vring/2} fall=2 td={tlaunch}
.meas tran w1_n5_fast when v(fbwin_n5_fast)={vring/2} rise=1 td={tlaunch}
.meas tran v1_n5_fast when v(fbwin_n5_fast)={vring/2} fall=1 td={tlaunch}
.meas tran count_n5_fast param='(o2_n5_fast-o1_n5_fast)/tfast'
.meas tran first_window_cycles_n5_fast param='(c1_n5_fast-tlaunch)/tfast'
.meas tran sel_lead_ps_n5_fast param='(tlaunch+5*tfast-o1_n5_fast)*1e12'
.meas tran sel_lag_ps_n5_fast param='(c1_n5_fast-(tlaunch+5*tfast))*1e12'
.meas tran sel_width_ps_n5_fast param='(c1_n5_fast-o1_n5_fast)*1e12'
.meas tran sel_width_minus_half_ps_n5_fast param='(c1_n5_fast-o1_n5_fast-tfast/2)*1e12'
.meas tran fbwin_rise_margin_ps_n5_fast param='(tlaunch+5*tfast-tfast/4-w1_n5_fast)*1e12'
.meas tran fbwin_fall_margin_ps_n5_fast param='(v1_n5_fast-(tlaunch+5*tfast+tfast/4))*1e12'
.meas tran fbwin_next_margin_ps_n5_fast param='(tlaunch+5*tfast+tfast-v1_n5_fast)*1e12'
.meas tran k1_n5_fast when v(clk_n5_fast)={vring/2} rise=5 td={tlaunch}
.meas tran fbwin_hold_ps_n5_fast param='(v1_n5_fast-k1_n5_fast)*1e12'
.meas tran fm_n5_fast max v(fbwin_n5_fast) from=3n to={tlaunch+4*tfast}
.meas tran fbwin_align_max_mv_n5_fast param='fm_n5_fast*1e3'
.meas tran sa_n5_fast max v(sel_n5_fast) from={tlaunch+dtap+3*tfast/8} to={tlaunch+5*tfast+dtap-0.825*tfast}
.meas tran sb_n5_fast max v(sel_n5_fast) from={tlaunch+5*tfast+dtap+3*tfast/8} to={tlaunch+2*5*tfast+dtap-0.825*tfast}
.meas tran sel_stray_mv_n5_fast param='max(sa_n5_fast,sb_n5_fast)*1e3'
.meas tran ia_n5_fast avg i(vreg_n5_fast) from={tlaunch+tfast} to={tlaunch+tfast+2*5*tfast}
.meas tran power_uw_n5_fast param='-ia_n5_fast*vdd*1e6'
* n6_fast
.meas tran c0_n6_fast when v(sel_n6_fast)={vring/2} fall=1 td={tlaunch}
.meas tran launch_release_ps_n6_fast param='(c0_n6_fast-(tlaunch+tfast/8))*1e12'
.meas tran launch_sel_close_ps_n6_fast param='(c0_n6_fast-tlaunch)*1e12'
.meas tran launch_margin_ps_n6_fast param='(tlaunch+tfast/2-c0_n6_fast)*1e12'
.meas tran am_n6_fast min v(sel_n6_fast) from=3n to={tlaunch}
.meas tran sel_align_min_mv_n6_fast param='am_n6_fast*1e3'
.meas tran d1_n6_fast when v(div_n6_fast)={vring/2} rise=1 td={tlaunch}
.meas tran d2_n6_fast when v(div_n6_fast)={vring/2} rise=2 td={tlaunch}
.meas tran div_cycles_n6_fast param='(d2_n6_fast-d1_n6_fast)/tfast'
.meas tran o1_n6_fast when v(sel_n6_fast)={vring/2} rise=1 td={tlaunch}
.meas tran o2_n6_fast when v(sel_n6_fast)={vring/2} rise=2 td={tlaunch}
.meas tran c1_n6_fast when v(sel_n6_fast)={vring/2} fall=2 td={tlaunch}
.meas tran w1_n6_fast when v(fbwin_n6_fast)={vring/2} rise=1 td={tlaunch}
.meas tran v1_n6_fast when v(fbwin_n6_fast)={vring/2} fall=1 td={tlaunch}
.meas tran count_n6_fast param='(o2_n6_fast-o1_n6_fast)/tfast'
.meas tran first_window_cycles_n6_fast param='(c1_n6_fast-tlaunch)/tfast'
.meas tran sel_lead_ps_n6_fast param='(tlaunch+6*tfast-o1_n6_fast)*1e12'
.meas tran sel_lag_ps_n6_fast param='(c1_n6_fast-(tlaunch+6*tfast))*1e12'
.meas tran sel_width_ps_n6_fast param='(c1_n6_fast-o1_n6_fast)*1e12'
.meas tran sel_width_minus_half_ps_n6_fast param='(c1_n6_fast-o1_n6_fast-tfast/2)*1e12'
.meas tran fbwin_rise_margin_ps_n6_fast param='(tlaunch+6*tfast-tfast/4-w1_n6_fast)*1e12'
.meas tran fbwin_fall_margin_ps_n6_fast param='(v1_n6_fast-(tlaunch+6*tfast+tfast/4))*1e12'
.meas tran fbwin_next_margin_ps_n6_fast param='(tlaunch+6*tfast+tfast-v1_n6_fast)*1e12'
.meas tran k1_n6_fast when v(clk_n6_fast)={vring/2} rise=6 td={tlaunch}
.meas tran fbwin_hold_ps_n6_fast param='(v1_n6_fast-k1_n6_fast)*1e12'
.meas tran fm_n6_fast max v(fbwin_n6_fast) from=3n to={tlaunch+5*tfast}
.meas tran fbwin_align_max_mv_n6_fast param='fm_n6_fast*1e3'
.meas tran sa_n6_fast max v(sel_n6_fast) from={tlaunch+dtap+3*tfast/8} to={tlaunch+6*tfast+dtap-0.825*tfast}
.meas tran sb_n6_fast max v(sel_n6_fast) from={tlaunch+6*tfast+dtap+3*tfast/8} to={tlaunch+2*6*tfast+dtap-0.825*tfast}
.meas tran sel_stray_mv_n6_fast param='max(sa_n6_fast,sb_n6_fast)*1e3'
.meas tran ia_n6_fast avg i(vreg_n6_fast) from={tlaunch+tfast} to={tlaunch+tfast+2*6*tfast}
.meas tran power_uw_n6_fast param='-ia_n6_fast*vdd*1e6'
* n7_fast
.meas tran c0_n7_fast when v(sel_n7_fast)={vring/2} fall=1 td={tlaunch}
.meas tran launch_release_ps_n7_fast param='(c0_n7_fast-(tlaunch+tfast/8))*1e12'
.meas tran launch_sel_close_ps_n7_fast param='(c0_n7_fast-tlaunch)*1e12'
.meas tran launch_margin_ps_n7_fast param='(tlaunch+tfast/2-c0_n7_fast)*1e12'
.meas tran am_n7_fast min v(sel_n7_fast) from=3n to={tlaunch}
.meas tran sel_align_min_mv_n7_fast param='am_n7_fast*1e3'
.meas tran d1_n7_fast when v(div_n7_fast)={vring/2} rise=1 td={tlaunch}
.meas tran d2_n7_fast when v(div_n7_fast)={vring/2} rise=2 td={tlaunch}
.meas tran div_cycles_n7_fast param='(d2_n7_fast-d1_n7_fast)/tfast'
.meas tran o1_n7_fast when v(sel_n7_fast)={vring/2} rise=1 td={tlaunch}
.meas tran o2_n7_fast when v(sel_n7_fast)={vring/2} rise=2 td={tlaunch}
.meas tran c1_n7_fast when v(sel_n7_fast)={vring/2} fall=2 td={tlaunch}
.meas tran w1_n7_fast when v(fbwin_n7_fast)={vring/2} rise=1 td={tlaunch}
.meas tran v1_n7_fast when v(fbwin_n7_fast)={vring/2} fall=1 td={tlaunch}
.meas tran count_n7_fast param='(o2_n7_fast-o1_n7_fast)/tfast'
.meas tran first_window_cycles_n7_fast param='(c1_n7_fast-tlaunch)/tfast'
.meas tran sel_lead_ps_n7_fast param='(tlaunch+7*tfast-o1_n7_fast)*1e12'
.meas tran sel_lag_ps_n7_fast param='(c1_n7_fast-(tlaunch+7*tfast))*1e12'
.meas tran sel_width_ps_n7_fast param='(c1_n7_fast-o1_n7_fast)*1e12'
.meas tran sel_width_minus_half_ps_n7_fast param='(c1_n7_fast-o1_n7_fast-tfast/2)*1e12'
.meas tran fbwin_rise_margin_ps_n7_fast param='(tlaunch+7*tfast-tfast/4-w1_n7_fast)*1e12'
.meas tran fbwin_fall_margin_ps_n7_fast param='(v1_n7_fast-(tlaunch+7*tfast+tfast/4))*1e12'
.meas tran fbwin_next_margin_ps_n7_fast param='(tlaunch+7*tfast+tfast-v1_n7_fast)*1e12'
.meas tran k1_n7_fast when v(clk_n7_fast)={vring/2} rise=7 td={tlaunch}
.meas tran fbwin_hold_ps_n7_fast param='(v1_n7_fast-k1_n7_fast)*1e12'
.meas tran fm_n7_fast max v(fbwin_n7_fast) from=3n to={tlaunch+6*tfast}
.meas tran fbwin_align_max_mv_n7_fast param='fm_n7_fast*1e3'
.meas tran sa_n7_fast max v(sel_n7_fast) from={tlaunch+dtap+3*tfast/8} to={tlaunch+7*tfast+dtap-0.825*tfast}
.meas tran sb_n7_fast max v(sel_n7_fast) from={tlaunch+7*tfast+dtap+3*tfast/8} to={tlaunch+2*7*tfast+dtap-0.825*tfast}
.meas tran sel_stray_mv_n7_fast param='max(sa_n7_fast,sb_n7_fast)*1e3'
.meas tran ia_n7_fast avg i(vreg_n7_fast) from={tlaunch+tfast} to={tlaunch+tfast+2*7*tfast}
.meas tran power_uw_n7_fast param='-ia_n7_fast*vdd*1e6'
* sweep
.meas tran c0_sweep when v(sel_sweep)={vring/2} fall=1 td={tlaunch}
.meas tran launch_release_ps_sweep param='(c0_sweep-(tlaunch+tslow/8))*1e12'
.meas tran launch_sel_close_ps_sweep param='(c0_sweep-tlaunch)*1e12'
.meas tran launch_margin_ps_sweep param='(tlaunch+tslow/2-c0_sweep)*1e12'
.meas tran am_sweep min v(sel_sweep) from=3n to={tlaunch}
.meas tran sel_align_min_mv_sweep param='am_sweep*1e3'
.meas tran d1_sweep when v(div_sweep)={vring/2} rise=1 td={tlaunch}
.meas tran d2_sweep when v(div_sweep)={vring/2} rise=2 td={tlaunch}
.meas tran div_cycles_sweep param='(d2_sweep-d1_sweep)/tslow'
.meas tran sm_sweep max v(sel_sweep) from={tlaunch+tslow/2} to={tstop}
.meas tran sel_after_launch_max_mv_sweep param='sm_sweep*1e3'
.meas tran fm_sweep max v(fbwin_sweep) from=3n to={tstop}
.meas tran fbwin_max_mv_sweep param='fm_sweep*1e3'
* n7_cold
.meas tran c0_n7_cold when v(sel_n7_cold)={vring/2} fall=1 td={tlaunch}
.meas tran launch_release_ps_n7_cold param='(c0_n7_cold-(tlaunch+tslow/8))*1e12'
.meas tran launch_sel_close_ps_n7_cold param='(c0_n7_cold-tlaunch)*1e12'
.meas tran launch_margin_ps_n7_cold param='(tlaunch+tslow/2-c0_n7_cold)*1e12'
.meas tran am_n7_cold min v(sel_n7_cold) from=3n to={tlaunch}
.meas tran sel_align_min_mv_n7_cold param='am_n7_cold*1e3'
.meas tran d1_n7_cold when v(div_n7_cold)={vring/2} rise=1 td={tlaunch}
.meas tran d2_n7_cold when v(div_n7_cold)={vring/2} rise=2 td={tlaunch}
.meas tran div_cycles_n7_cold param='(d2_n7_cold-d1_n7_cold)/tslow'
.meas tran o1_n7_cold when v(sel_n7_cold)={vring/2} rise=1 td={tlaunch}
.meas tran o2_n7_cold when v(sel_n7_cold)={vring/2} rise=2 td={tlaunch}
.meas tran c1_n7_cold when v(sel_n7_cold)={vring/2} fall=2 td={tlaunch}
.meas tran w1_n7_cold when v(fbwin_n7_cold)={vring/2} rise=1 td={tlaunch}
.meas tran v1_n7_cold when v(fbwin_n7_cold)={vring/2} fall=1 td={tlaunch}
.meas tran count_n7_cold param='(o2_n7_cold-o1_n7_cold)/tslow'
.meas tran first_window_cycles_n7_cold param='(c1_n7_cold-tlaunch)/tslow'
.meas tran sel_lead_ps_n7_cold param='(tlaunch+7*tslow-o1_n7_cold)*1e12'
.meas tran sel_lag_ps_n7_cold param='(c1_n7_cold-(tlaunch+7*tslow))*1e12'
.meas tran sel_width_ps_n7_cold param='(c1_n7_cold-o1_n7_cold)*1e12'
.meas tran sel_width_minus_half_ps_n7_cold param='(c1_n7_cold-o1_n7_cold-tslow/2)*1e12'
.meas tran fbwin_rise_margin_ps_n7_cold param='(tlaunch+7*tslow-tslow/4-w1_n7_cold)*1e12'
.meas tran fbwin_fall_margin_ps_n7_cold param='(v1_n7_cold-(tlaunch+7*tslow+tslow/4))*1e12'
.meas tran fbwin_next_margin_ps_n7_cold param='(tlaunch+7*tslow+tslow-v1_n7_cold)*1e12'
.meas tran k1_n7_cold when v(clk_n7_cold)={vring/2} rise=7 td={tlaunch}
.meas tran fbwin_hold_ps_n7_cold param='(v1_n7_cold-k1_n7_cold)*1e12'
.meas tran fm_n7_cold max v(fbwin_n7_cold) from=3n to={tlaunch+6*tslow}
.meas tran fbwin_align_max_mv_n7_cold param='fm_n7_cold*1e3'
.meas tran sa_n7_cold max v(sel_n7_cold) from={tlaunch+dtap+3*tslow/8} to={tlaunch+7*tslow+dtap-0.825*tslow}
.meas tran sb_n7_cold max v(sel_n7_cold) from={tlaunch+7*tslow+dtap+3*tslow/8} to={tlaunch+2*7*tslow+dtap-0.825*tslow}
.meas tran sel_stray_mv_n7_cold param='max(sa_n7_cold,sb_n7_cold)*1e3'
.meas tran ia_n7_cold avg i(vreg_n7_cold) from={tlaunch+tslow} to={tlaunch+tslow+2*7*tslow}
.meas tran power_uw_n7_cold param='-ia_n7_cold*vdd*1e6'
* free
.meas tran free_d1 when v(div_free)={vring/2} rise=3
.meas tran free_d2 when v(div_free)={vring/2} rise=4
.meas tran free_div_cycles param='(free_d2-free_d1)/tslow'
.meas tran free_sel_max max v(sel_free) from=5n to={tstop}
.meas tran free_sel_max_mv param='free_sel_max*1e3'
.meas tran free_fbwin_max max v(fbwin_free) from=5n to={tstop}
.meas tran free_fbwin_max_mv param='free_fbwin_max*1e3'
.end
