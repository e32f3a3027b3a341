injected cycle against the ring's own cycles: reference buffer, injection mux and ring at n of 7
.include ../blocks/ring.sp
* the deck picks the band nearest 700 mhz at vctrl 0.75 v, finds the vctrl of a free period
* of t_ref/7, then injects at two vctrl values around the detector's balance and interpolates
.param band=3 vhold=0.75 selon=0 refdelay=300p selshift=0 diagnose=0
.param tref=10n period={tref/7} edge=100p seledge=50p
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2) - 2*floor(band/4)} bit2={floor(band/4)}

* ring rail; refbuf through its own meter
vsupply rail 0 {vring}
rsupply rail vreg 0.2
creg vreg 0 20p
vrefmeter vreg vreg_ref 0

* 100 mhz reference from a 50 ohm source at the vdd18 swing, first edge at 2 ns
vref ref_source 0 pulse(0 {vdd} {2n - edge/2} {edge} {edge} {tref/2 - edge} {tref})
rref ref_source ref_in 50

* control voltage held, with the loop filter's capacitor
vcontrol control_source 0 {vhold}
rcontrol control_source vctrl 1k
cfilter vctrl 0 2p

* band bits at the vdd18 level
vband0 band0_source 0 {bit0*vdd}
rband0 band0_source b0 100
vband1 band1_source 0 {bit1*vdd}
rband1 band1_source b1 100
vband2 band2_source 0 {bit2*vdd}
rband2 band2_source b2 100

* sel window, half a ring period centred on each reference edge at the mux; selon 0 holds it low
vsel sel_source 0 pulse(0 {selon*vring} {2n + refdelay + selshift - period/4 - seledge/2} {seledge} {seledge}
+ {period/2 - seledge} {tref})
rsel sel_source sel 1k

xref ref_in refp refn srefp srefn vctrl b0 b1 b2 vreg_ref 0 refbuf
xring refp refn srefp srefn sel b0 b1 b2 vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 stage1 fbp fbn vreg 0 ring
xtapref refp refn reftap vreg 0 tapbuf

* loads of the analog top: detector on ph0 and reftap, output buffer on ph4, and the sampler
* on refp, refn and the feedback pair
cph0 ph0 0 10f
creftap reftap 0 10f
cph4 ph4 0 10f
* the counter's tap gates, as idle copies (pfet sources and drains at vreg, nfet at ground), as the
* analog top loads the taps: the counter's clock on ph0 with its copy on reftap, the early tap on
* ph3 and the late tap on ph7
xmclkp vreg ph0 vreg vreg sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
xmclkn 0 ph0 0 0 sky130_fd_pr__nfet_01v8 w=9.12 l=0.15 ad=2.645 as=2.645 pd=18.82 ps=18.82
xmclkdummyp vreg reftap vreg vreg sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
xmclkdummyn 0 reftap 0 0 sky130_fd_pr__nfet_01v8 w=9.12 l=0.15 ad=2.645 as=2.645 pd=18.82 ps=18.82
xmearlyp vreg ph3 vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmearlyn 0 ph3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlatep vreg ph7 vreg vreg sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmlaten 0 ph7 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsample refp refn fbp fbn early vreg 0 bbsampler
* diagnosis only (diagnose=1, not part of the design): a second mux and cell take out4
* while sel is open, so it keeps the load that stage one's mux drops (out3 is not a port);
* with diagnose=0 the 1 teraohm links leave it apart
vselinv selinv_source 0 pulse({diagnose*vring} 0 {2n + refdelay + selshift - period/4 - seledge/2} {seledge} {seledge}
+ {period/2 - seledge} {tref})
rselinv selinv_source selinv 1k
rdiagp fbp diag_fbp {diagnose ? 1 : 1e12}
rdiagn fbn diag_fbn {diagnose ? 1 : 1e12}
xdiagmux diag_fbp diag_fbn 0 0 0 0 0 0 selinv diag_p diag_n diag_sp diag_sn vreg 0 injmux
xdiagcell diag_p diag_n diag_sp diag_sn diag_outp diag_outn vctrl vreg 0 dcell
xdiagbankp diag_outp b0 b1 b2 0 capbank
xdiagbankn diag_outn b0 b1 b2 0 capbank

* a differential kick on stage one starts the ring
.ic v(stage1)={vring} v(xring.out1_n)=0

.options method=trap
.save v(ph0) v(reftap) v(refp) v(refn) v(srefp) v(srefn) v(ref_in) v(sel) v(fbp) v(fbn)
+ v(xring.out3_n) v(xring.out3_p) v(vreg) i(vrefmeter) v(stage1) v(xring.out1_n) v(xring.in1_p)
+ v(xring.in1_n) v(xring.sin1_p) v(xring.sin1_n) v(xring.out2_p) v(xring.out2_n) v(xring.xmux1.selb) v(vctrl)

.control
* bookkeeping in shell variables, which outlive each run's plot
set target = 1.4285714e-09
set quarter = 3.5714286e-10
set best_band = 0
set best_error = 1

* band scan at 0.75 v, injection off
let b = 0
while b le 7
  set b = "$&b"
  alterparam band = $b
  alterparam vhold = 0.75
  alterparam selon = 0
  reset
  tran 5p 16n 0 7p
  let half = mean(v(vreg))/2
  let first = 0
  let third = 0
  meas tran first when v(ph0)=$&half rise=1 td=4n > /dev/null
  meas tran third when v(ph0)=$&half rise=3 td=4n > /dev/null
  if (first gt 4n) and (third gt first)
    let scan_ps = (third - first)/2*1e12
    echo "scan_period_ps_band$b = $&scan_ps"
    let scan_error = abs((third - first)/2 - $target)
    if scan_error lt $best_error
      set best_error = "$&scan_error"
      set best_band = $b
    end
  else
    echo "scan band $b: no free oscillation"
  end
  destroy all
  let b = $b + 1
end
echo "band = $best_band"
alterparam band = $best_band

* free period against vctrl, secant search for t_ref/7
set v_now = 0.75
set v_last = 0
set p_last = 0
set slope = 0
set n = 0
set done = 0
let loop_n = 0
while loop_n lt 8
  alterparam vhold = $v_now
  reset
  tran 5p 14n 0 7p
  let half = mean(v(vreg))/2
  let first = 0
  let fifth = 0
  meas tran first when v(ph0)=$&half rise=1 td=5n > /dev/null
  meas tran fifth when v(ph0)=$&half rise=5 td=5n > /dev/null
  if (first le 5n) or (fifth le first)
    echo "secant: no free oscillation at vctrl $v_now"
    echo "free_period_ps = nan"
    quit 1
  end
  let p_now = (fifth - first)/4
  let p_ps = p_now*1e12
  echo "secant vctrl $v_now period $&p_ps ps"
  meas tran ref_cross when v(ref_in)=0.9 rise=1 > /dev/null
  meas tran refp_cross when v(refp)=v(refn) rise=1 td=1.5n > /dev/null
  meas tran srefp_cross when v(srefp)=v(srefn) rise=1 td=1.5n > /dev/null
  let ref_delay = refp_cross - ref_cross
  let sref_delay = srefp_cross - ref_cross
  set ref_delay = "$&ref_delay"
  set sref_delay = "$&sref_delay"
  set p_now = "$&p_now"
  if abs(p_now - $target) lt 0.3p
    let loop_n = 8
  else
    if loop_n eq 0
      let v_next = $v_now + 0.03
      if p_now gt $target
        let v_next = $v_now - 0.03
      end
    else
      let slope = (p_now - $p_last)/($v_now - $v_last)
      set slope = "$&slope"
      let v_next = $v_now + ($target - p_now)/slope
    end
    set v_last = $v_now
    set p_last = $p_now
    set v_now = "$&v_next"
    let loop_n = loop_n + 1
  end
  set loop_n = "$&loop_n"
  destroy all
  let loop_n = $loop_n
end
echo "vctrl_free = $v_now"
let slope_ps = $slope*1e12
echo "free_slope_ps_per_v = $&slope_ps"
let ref_delay_ps = $ref_delay*1e12
let sref_delay_ps = $sref_delay*1e12
echo "refp_delay_ps = $&ref_delay_ps"
echo "srefp_delay_ps = $&sref_delay_ps"

* injection at two vctrl: at the free t_ref/7 point, then where the detector's edges meet
alterparam selon = 1
alterparam refdelay = $ref_delay
set runs = 0
let run = 0
while run lt 2
  alterparam vhold = $v_now
  reset
  tran 5p 64n 0 7p
  let half = mean(v(vreg))/2
  let periods = vector(28)
  let injected = vector(4)
  let others = vector(4)
  let steady = vector(4)
  let before = vector(4)
  let phases = vector(4)
  let c = 2
  while c le 5
    let from = 2n + c*10n
    let r = 0
    meas tran r when v(reftap)=$&half rise=1 td=$&from > /dev/null
    if r le from
      echo "injection: no reference tap edge after $&from"
      quit 1
    end
    let from = r - $quarter*2
    let e_last = 0
    meas tran e_last when v(ph0)=$&half rise=1 td=$&from > /dev/null
    if e_last le from
      echo "injection: no ph0 edge after $&from"
      quit 1
    end
    let phases[c-2] = e_last - r
    let k = 0
    while k lt 7
      let from = e_last + $quarter
      let e = 0
      meas tran e when v(ph0)=$&half rise=1 td=$&from > /dev/null
      if e le from
        echo "injection: no ph0 edge after $&from"
        quit 1
      end
      let periods[(c-2)*7 + k] = e - e_last
      let e_last = e
      let k = k + 1
    end
    let injected[c-2] = periods[(c-2)*7]
    let others[c-2] = mean(periods[(c-2)*7+1,(c-2)*7+6])
    let steady[c-2] = mean(periods[(c-2)*7+1,(c-2)*7+5])
    let before[c-2] = periods[(c-2)*7+6]
    let c = c + 1
  end
  let difference = mean(injected - others)
* the cycle ended by the ring's own edge as sel opens, and the injected one, against cycles 2 to 6
  let injected_excess = mean(injected - steady)
  let before_excess = mean(before - steady)
  let spread = maximum(periods) - minimum(periods)
  let phase = mean(phases)
  let ring_mean = mean(others)
* stage delays at the mux inputs in the last injected cycle: ring pair and reference pair
  meas tran ring_secondary when v(xring.out3_n)=v(xring.out3_p) rise=1 td=53n > /dev/null
  meas tran ring_primary when v(fbp)=v(fbn) rise=1 td=53n > /dev/null
  meas tran ref_secondary when v(srefp)=v(srefn) rise=1 td=51.5n > /dev/null
  meas tran ref_primary when v(refp)=v(refn) rise=1 td=51.5n > /dev/null
  let ring_lead_ps = (ring_primary - ring_secondary)*1e12
  let ref_lead_ps = (ref_primary - ref_secondary)*1e12
* refbuf supply: whole reference cycles, and a quiet stretch that leaves only static current
  meas tran refbuf_amps avg i(vrefmeter) from=42n to=62n > /dev/null
  meas tran quiet_amps avg i(vrefmeter) from=53.5n to=56.5n > /dev/null
  let refbuf_uw = refbuf_amps*maximum(v(ref_in))*1e6
  let quiet_uw = quiet_amps*maximum(v(ref_in))*1e6
  let difference_ps = difference*1e12
  let spread_ps = spread*1e12
  let phase_ps = phase*1e12
  let ring_mean_ps = ring_mean*1e12
  let delta_ps = difference_ps + phase_ps
  let r1 = run + 1
  set r1 = "$&r1"
  echo "vctrl_run$r1 = $v_now"
  echo "injected_minus_others_ps_run$r1 = $&difference_ps"
  echo "period_spread_ps_run$r1 = $&spread_ps"
  let injected_excess_ps = injected_excess*1e12
  let before_excess_ps = before_excess*1e12
  echo "injected_minus_steady_ps_run$r1 = $&injected_excess_ps"
  echo "before_minus_steady_ps_run$r1 = $&before_excess_ps"
  echo "ph0_minus_reftap_ps_run$r1 = $&phase_ps"
  echo "other_period_ps_run$r1 = $&ring_mean_ps"
  echo "asymmetry_from_phase_ps_run$r1 = $&delta_ps"
  echo "ring_pair_lead_ps_run$r1 = $&ring_lead_ps"
  echo "reference_pair_lead_ps_run$r1 = $&ref_lead_ps"
  echo "refbuf_uw_run$r1 = $&refbuf_uw"
  echo "refbuf_static_uw_run$r1 = $&quiet_uw"
  let periods_ps = periods*1e12
  echo "periods of run $r1 in ps: $&periods_ps"
  wrdata waves_run$r1 v(sel) v(xring.xmux1.selb) v(xring.in1_p) v(xring.in1_n) v(xring.sin1_p) v(xring.sin1_n)
+ v(stage1) v(xring.out1_n) v(xring.out2_p) v(xring.out2_n) v(xring.out3_p) v(xring.out3_n) v(fbp) v(fbn)
+ v(refp) v(refn) v(srefp) v(srefn) v(ph0) v(reftap) v(vreg) v(vctrl)
  set difference$r1 = "$&difference"
  set injected_excess$r1 = "$&injected_excess"
  set before_excess$r1 = "$&before_excess"
  set phase$r1 = "$&phase"
  set spread$r1 = "$&spread"
* next vctrl: the ring's free period moves 7 times to close the detector's phase
  let v_next = $v_now - phase/(7*$slope)
  set v_now = "$&v_next"
  destroy all
  let run = run + 1
end

* the loop locks where ph0 meets reftap: interpolate to zero phase
let weight = (0 - $phase1)/($phase2 - $phase1)
let locked_difference = $difference1 + weight*($difference2 - $difference1)
let locked_spread = $spread1 + weight*($spread2 - $spread1)
let locked_injected = $injected_excess1 + weight*($injected_excess2 - $injected_excess1)
let locked_before = $before_excess1 + weight*($before_excess2 - $before_excess1)
let locked_injected_ps = locked_injected*1e12
let locked_before_ps = locked_before*1e12
echo "injected_minus_steady_ps = $&locked_injected_ps"
echo "before_minus_steady_ps = $&locked_before_ps"
let locked_difference_ps = locked_difference*1e12
let locked_spread_ps = locked_spread*1e12
echo "injected_minus_others_ps = $&locked_difference_ps"
echo "period_spread_ps = $&locked_spread_ps"
.endc
.end
