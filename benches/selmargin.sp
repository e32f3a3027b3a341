sel window against the reference edge: counter, injection mux and ring at n of 7
.include ../blocks/ring.sp
* reference edges at 2 + 10k ns; align falls at 29 ns, in the low half, and the edge at 32 ns
* launches the ring; windows 1 to 5 are due at the edges of 42 to 82 ns
.param edge=50p tlaunch=32n trelease=29n
* band and vctrl for about 700 mhz, so seven ring periods come close to 10 ns: band 2 at
* 0.845 v at typical, band 0 at 0.875 v at ss, band 7 at 0.77 v at ff
.param fast={vring > 1.55} slow={vring < 1.45}
.param vhold={fast ? 0.77 : (slow ? 0.875 : 0.845)}

vsupply rail 0 {vring}
rsupply rail vreg 0.2
vref ref_source 0 pulse(0 {vdd} 2n edge edge {5n-edge} 10n)
rref ref_source ref_in 100
valign align_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)
ralign align_source align 1k
vcontrol control_source 0 {vhold}
rcontrol control_source vctrl 1k
vlow low 0 0
vhigh high 0 {vdd}
vband0 band0 0 {fast ? vdd : 0}
vband1 band1 0 {slow ? 0 : vdd}
vband2 band2 0 {fast ? vdd : 0}

xref ref_in refp refn vreg 0 refbuf
xring refp refn sel band0 band1 band2 vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vreg 0 ring
xtapref refp refn reftap vreg 0 tapbuf
* the tap buffers and the counter together delay sel by about 270 ps at typical and 600 ps
* at ss behind the ring nodes, so the counter takes its taps an eighth of a period early, as
* the analog top does: clk ph2, early tap ph5, late tap ph1. ph4 would be earlier still, but a
* stopped ring holds ph4 low and would close sel before the launching edge. A second counter on
* the quarter-period taps of the plan (ph3, ph6, ph2) drives a dummy load, for comparison.
xcount ph2 ph5 ph1 low high align high sel fbwin div vreg 0 tspc_counter
xplan ph3 ph6 ph2 low high align high sel_plan fbwin_plan div_plan vreg 0 tspc_counter

* the other loads on the taps: detector and sampler on ph0 and reftap, output buffer on ph4
cph0 ph0 0 10f
creftap reftap 0 10f
cph4 ph4 0 10f
cph7 ph7 0 10f
csel_plan sel_plan 0 15f
cfbwin fbwin 0 5f
cfbwin_plan fbwin_plan 0 5f
cdiv div 0 5f
cdiv_plan div_plan 0 5f

.options method=trap
.tran 5p 92n

.control
run
let half = mean(v(vreg))/2
let last = length(time) - 1
let before = last - 1
let t = time[1,$&last]
* rising crossings of ph0, one sample after each crossing
let above = v(ph0) gt half
let rising = above[1,$&last] gt above[0,$&before]

* ring stopped under align: ph0 rises and swing in the settled part of each reference half,
* from 2 ns after a reference edge to the next one, up to the release
let settled = ((t gt 4n) and (t lt 7n)) or ((t gt 9n) and (t lt 12n)) or ((t gt 14n) and (t lt 17n))
let settled = settled or ((t gt 19n) and (t lt 22n)) or ((t gt 24n) and (t lt 27n))
let aligned_rises = mean(rising*settled)*length(rising)
echo "aligned_ph0_rises = $&aligned_rises"
meas tran aligned_high_max max v(ph0) from=24n to=27n > /dev/null
meas tran aligned_high_min min v(ph0) from=24n to=27n > /dev/null
meas tran aligned_low_max max v(ph0) from=19n to=22n > /dev/null
meas tran aligned_low_min min v(ph0) from=19n to=22n > /dev/null
let swing_high = (aligned_high_max - aligned_high_min)*1e3
let swing_low = (aligned_low_max - aligned_low_min)*1e3
echo "aligned_ph0_swing_ref_high_mv = $&swing_high"
echo "aligned_ph0_swing_ref_low_mv = $&swing_low"

* restart on the launch edge
meas tran launch_ref when v(refp)=$&half rise=1 td=31n > /dev/null
meas tran launch_ph1 when v(ph1)=$&half rise=1 td=31n > /dev/null
meas tran launch_ph0 when v(ph0)=$&half rise=1 td=31.5n > /dev/null
let restart_ph1 = (launch_ph1 - launch_ref)*1e12
let restart_ph0 = (launch_ph0 - launch_ref)*1e12
echo "restart_ph1_delay_ps = $&restart_ph1"
echo "restart_ph0_delay_ps = $&restart_ph0"
meas tran launch_close when v(sel)=$&half fall=1 td=31n > /dev/null
let launch_close = (launch_close - launch_ref)*1e12
echo "launch_sel_close_ps = $&launch_close"
* free-running period between the launch and window 1, for the vctrl setting
meas tran free_start when v(ph0)=$&half rise=2 td=32.5n > /dev/null
meas tran free_end when v(ph0)=$&half rise=6 td=32.5n > /dev/null
let free_period = (free_end - free_start)/4*1e12
echo "free_period_ps = $&free_period"

* windows 1 to 5: margins of sel and of the comparison counter, fbwin around the compared
* ph0 and reftap edges, and ph0 rises per window
let open_min = 1
let close_min = 1
let plan_open_min = 1
let plan_close_min = 1
let window_min = 100
let fbwin_lead_min = 1
let fbwin_lag_min = 1
let fbwin_next_min = 1
let fbwin_lead_quarter_min = 1
let fbwin_lag_quarter_min = 1
meas tran period_start when v(ph0)=$&half rise=2 td=82.5n > /dev/null
meas tran period_end when v(ph0)=$&half rise=6 td=82.5n > /dev/null
let quarter_seconds = (period_end - period_start)/16
let window_max = 0
meas tran previous_open when v(sel)=$&half rise=1 td=32n > /dev/null
let k = 1
while k le 5
  let due = 32n + k*10n
  let from = due - 1n
  meas tran ref_edge when v(refp)=$&half rise=1 td=$&from > /dev/null
  meas tran opened when v(sel)=$&half rise=1 td=$&from > /dev/null
  meas tran closed when v(sel)=$&half fall=1 td=$&from > /dev/null
  meas tran opened_plan when v(sel_plan)=$&half rise=1 td=$&from > /dev/null
  meas tran closed_plan when v(sel_plan)=$&half fall=1 td=$&from > /dev/null
  let open_margin = ref_edge - opened
  let close_margin = closed - ref_edge
  let plan_open = ref_edge - opened_plan
  let plan_close = closed_plan - ref_edge
  meas tran reftap_edge when v(reftap)=$&half rise=1 td=$&from > /dev/null
* the compared ph0 edge is the one nearest the reference tap edge
  let edges_from = reftap_edge - 2*quarter_seconds
  meas tran fb_edge when v(ph0)=$&half rise=1 td=$&edges_from > /dev/null
  meas tran next_fb_edge when v(ph0)=$&half rise=2 td=$&edges_from > /dev/null
  let fbwin_from = from - 1n
  meas tran fbwin_rise when v(fbwin)=$&half rise=1 td=$&fbwin_from > /dev/null
  meas tran fbwin_fall when v(fbwin)=$&half fall=1 td=$&fbwin_from > /dev/null
  let first_edge = fb_edge
  if reftap_edge lt fb_edge
    let first_edge = reftap_edge
  end
  let last_edge = fb_edge
  if reftap_edge gt fb_edge
    let last_edge = reftap_edge
  end
  let fbwin_lead = first_edge - fbwin_rise
  let fbwin_lag = fbwin_fall - last_edge
  let fbwin_next = next_fb_edge - fbwin_fall
  let fbwin_lead_quarter = fb_edge - fbwin_rise - quarter_seconds
  let fbwin_lag_quarter = fbwin_fall - fb_edge - quarter_seconds
  if fbwin_lead lt fbwin_lead_min
    let fbwin_lead_min = fbwin_lead
  end
  if fbwin_lag lt fbwin_lag_min
    let fbwin_lag_min = fbwin_lag
  end
  if fbwin_next lt fbwin_next_min
    let fbwin_next_min = fbwin_next
  end
  if fbwin_lead_quarter lt fbwin_lead_quarter_min
    let fbwin_lead_quarter_min = fbwin_lead_quarter
  end
  if fbwin_lag_quarter lt fbwin_lag_quarter_min
    let fbwin_lag_quarter_min = fbwin_lag_quarter
  end
  let skew_ps = (reftap_edge - fb_edge)*1e12
  echo "reftap_minus_ph0_ps_window$&k = $&skew_ps"
  let open_ps = open_margin*1e12
  let close_ps = close_margin*1e12
  echo "sel_open_margin_ps_window$&k = $&open_ps"
  echo "sel_close_margin_ps_window$&k = $&close_ps"
  if open_margin lt open_min
    let open_min = open_margin
  end
  if close_margin lt close_min
    let close_min = close_margin
  end
  if plan_open lt plan_open_min
    let plan_open_min = plan_open
  end
  if plan_close lt plan_close_min
    let plan_close_min = plan_close
  end
  if k gt 1
    let between = (t gt previous_open) and (t lt opened)
    let rises = mean(rising*between)*length(rising)
    echo "window_count$&k = $&rises"
    if rises lt window_min
      let window_min = rises
    end
    if rises gt window_max
      let window_max = rises
    end
  end
  let previous_open = opened
  let k = k + 1
end
let open_ps = open_min*1e12
let close_ps = close_min*1e12
let plan_open_ps = plan_open_min*1e12
let plan_close_ps = plan_close_min*1e12
echo "sel_open_margin_ps = $&open_ps"
echo "sel_close_margin_ps = $&close_ps"
echo "plan_taps_open_margin_ps = $&plan_open_ps"
echo "plan_taps_close_margin_ps = $&plan_close_ps"
echo "window_count_min = $&window_min"
echo "window_count_max = $&window_max"

let fbwin_lead_ps = fbwin_lead_min*1e12
let fbwin_lag_ps = fbwin_lag_min*1e12
let fbwin_next_ps = fbwin_next_min*1e12
let fbwin_lead_quarter_ps = fbwin_lead_quarter_min*1e12
let fbwin_lag_quarter_ps = fbwin_lag_quarter_min*1e12
echo "fbwin_before_first_edge_ps = $&fbwin_lead_ps"
echo "fbwin_after_last_edge_ps = $&fbwin_lag_ps"
echo "fbwin_before_next_ph0_ps = $&fbwin_next_ps"
echo "fbwin_margin_quarter_early_ps = $&fbwin_lead_quarter_ps"
echo "fbwin_margin_quarter_late_ps = $&fbwin_lag_quarter_ps"
* ring period in the last window, for the quarter-period comparison
let quarter = quarter_seconds*1e12
echo "quarter_period_ps = $&quarter"
.endc
.end
