offset of detector, pump and sampler, and the trim search
* the feedback edge is placed by skew; t0v to t4v set the trim code
.param skew=0 t0v=0 t1v=0 t2v=0 t3v=0 t4v=1
* typical lock voltage of each corner, as in the selmargin bench
.param fast={vring > 1.55} slow={vring < 1.45}
.param vlock={fast ? 0.77 : (slow ? 0.875 : 0.845)}

* rails
vsupply rail 0 {vring}
rsupply rail vreg 0.5
creg vreg 0 20p
vsupply18 rail18 0 {vdd}
rsupply18 rail18 vdd18 0.5
vhigh high 0 {vdd}

* reference from a 50 ohm source at the vdd18 swing, edges at 1 and 6 ns. The period is 5 ns
* to halve each run: the pump's charge settles within it, and the skew and charge of the
* second cycle came within 0.3 ps of a 10 ns period's in a typical trial
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rref ref_source ref_in 50
* band and lock voltage near 700 mhz, as in the selmargin bench: band 2 at typical, 0 at ss, 7 at ff
vband0 band0 0 {fast ? vdd : 0}
vband1 band1 0 {slow ? 0 : vdd}
vband2 band2 0 {fast ? vdd : 0}
xref ref_in refp refn srefp srefn cell_control band0 band1 band2 vreg 0 refbuf

* mux feedback node: a second refbuf, whose output stage is a ring stage with its bank, drives
* it with a ring node's edges and source impedance; its input follows the reference by skew
vfb fb_source 0 pulse(0 {vdd} {1n+skew} 100p 100p 2.4n 5n)
rfb fb_source fb_in 50
xfbdrive fb_in fbp fbn sfbp_drive sfbn_drive cell_control band0 band1 band2 vreg 0 refbuf
* second mux's secondary pair and wire on each feedback node
cfbp fbp 0 10f
cfbn fbn 0 10f

* stage one's mux and cell, injecting: the next stage of refbuf and of the feedback node
vsel sel_source 0 {vring}
rsel sel_source sel 1k
vquiet quiet 0 0
vloud loud 0 {vring}
rsfbp quiet sfbp 1k
rsfbn loud sfbn 1k
xmux fbp fbn sfbp sfbn refp refn srefp srefn sel in_p in_n sin_p sin_n vreg 0 injmux
vcell cell_control 0 {vlock}
xcell in_p in_n sin_p sin_n out_p out_n cell_control vreg 0 dcell
cout_p out_p 0 20f
cout_n out_n 0 20f

* tap buffers and detector as in the analog top; the feedback node's second tap buffer (ph4)
xtapref refp refn reftap vreg 0 tapbuf
xtapfb fbp fbn fbtap vreg 0 tapbuf
xtapfb4 fbn fbp ph4 vreg 0 tapbuf
cph4 ph4 0 20f
* counter gates on the taps, idle as outside the window: early-tap gates on ph4, late-tap
* gates on fbtap, and their copy on reftap as the analog top carries it
xmearlyn 0 ph4 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmearlyp vreg ph4 vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmlatep vreg fbtap vreg vreg sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlaten 0 fbtap 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlatedummyp vreg reftap vreg vreg sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlatedummyn 0 reftap 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* detector enable (fbwin) rises at 0.5 ns, after the operating point, and stays high
vfbwin fbwin_source 0 pwl(0 0 0.5n 0 0.55n {vring})
rfbwin fbwin_source fbwin 1k
xpfd reftap fbtap fbwin up upb dn dnb vreg 0 pfd

* sampler on refp and the raw feedback node, as in the analog top; its dummy on refn, and
* the ring's dummy on fbn
xsample refp fbp early vreg 0 bbsampler
xsamplerefn refn 0 early_refn vreg 0 bbsampler
xsamplefbn 0 fbn early_fbn vreg 0 bbsampler
cearly early 0 3f

* pump crossed as in the analog top, its bias, vctrl held at the lock voltage
vt0 t0_source 0 {t0v*vdd}
vt1 t1_source 0 {t1v*vdd}
vt2 t2_source 0 {t2v*vdd}
vt3 t3_source 0 {t3v*vdd}
vt4 t4_source 0 {t4v*vdd}
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rcpen high cp_en 1k
rlow 0 acq_low 1k
xbias high ibias_cp ibias_ldo vmid vdd18 0 bias
xldoload ibias_ldo ibias_ldo vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cvmid vmid 0 1p
xpump dn dnb up upb cp_en t0 t1 t2 t3 t4 acq_low acq_low ibias_cp vctrl vdd18 0 cpump
vhold vctrl 0 {vlock}

.options method=trap

.control
* One run takes a trim code and a feedback placement, and gives the pump's charge over the
* second reference cycle (the first one starts from the operating point and differs by some
* picoseconds), the skew at the mux (crossing of fbp and fbn less that of refp and refn) and
* the sampler's vote. For each code that the search visits, secant steps on the placement find
* the skew at which the charge is zero, to 0.3 ps; the vote is read in the run at that skew.
* The charge is linear in the skew, since the detector's reset overlap leaves no dead zone.
let nrun = 0
let codes = vector(7)
let locked = vector(7)
let votes = vector(7)
let residual = vector(7)
let single = vector(7)
* the search visits 16 first, then keeps or clears each lower bit on the vote
let code = 16
let bit = 16
let step = 0
* first guesses from a typical run, which only set how many runs a code takes: charge per
* skew with the feedback edge late (the pump's dn switch stretches) and early (up stretches,
* at code 16), lock skew per code, the placement less the skew at the mux, the lock at code 16
let slope_late = -1.17e-4
let slope_early = -1.36e-4
let trimslope = 4.3e-12
let known = 19e-12
let guess16 = 25e-12
let ref_delay = 0
let fb_delay = 0
let refbuf_delay = 0
* step 0 to 4 are the search, 5 the final code, 6 the end code that corrects code 16
while step lt 7
  if step = 6
    if locked[0] * trimslope gt 0
      let code = 0
    else
      let code = 31
    end
  end
  let c = code
  let b4 = floor(c / 16)
  let c = c - 16 * b4
  let b3 = floor(c / 8)
  let c = c - 8 * b3
  let b2 = floor(c / 4)
  let c = c - 4 * b2
  let b1 = floor(c / 2)
  let b0 = c - 2 * b1
  alterparam t0v = $&b0
  alterparam t1v = $&b1
  alterparam t2v = $&b2
  alterparam t3v = $&b3
  alterparam t4v = $&b4
  * predicted lock: between the nearest visited codes on either side, else along the trim slope
  let predicted = guess16
  if step gt 0
    let below = -1
    let above = 32
    let lockbelow = 0
    let lockabove = 0
    let k = 0
    while k lt step
      if codes[k] lt code
        if codes[k] gt below
          let below = codes[k]
          let lockbelow = locked[k]
        end
      end
      if codes[k] gt code
        if codes[k] lt above
          let above = codes[k]
          let lockabove = locked[k]
        end
      end
      let k = k + 1
    end
    if below ge 0
      if above le 31
        let predicted = lockbelow + (lockabove - lockbelow) * (code - below) / (above - below)
      else
        let predicted = lockbelow + (code - below) * trimslope
      end
    else
      let predicted = lockabove - (above - code) * trimslope
    end
  end
  let place = predicted + known
  let n = 0
  let done = 0
  let have_a = 0
  let sa = 0
  let qa = 0
  let side_a = 0
  * the early side's slope follows the up current, 64 + code half units
  let early_scale = (64 + code) / 80
  * a final code that the search ended on is not run again
  if step = 5
    if code = codes[4]
      let done = 1
      let at_mux = locked[4]
      let early_now = votes[4]
      let q = residual[4] * slope
      let single_skew = single[4]
    end
  end
  while done = 0
    alterparam skew = $&place
    reset
    tran 2p 8.6n 0 5p
    let mid = v(rail)[0] / 2
    let inmid = v(rail18)[0] / 2
    meas tran qcycle integ i(vhold) from=3.6n to=8.6n
    meas tran tref when v(refp)=v(refn) rise=2
    meas tran tfb when v(fbp)=v(fbn) rise=2
    meas tran vote find v(early) at=8.5n
    meas tran tin when v(ref_in)=$&inmid rise=2
    meas tran treftap when v(reftap)=$&mid rise=2
    meas tran tfbtap when v(fbtap)=$&mid rise=2
    meas tran trefp when v(refp)=$&mid rise=2
    meas tran tfbp when v(fbp)=$&mid rise=2
    * measures live in the run's plot; the search state stays in the constants plot
    set run_plot = $curplot
    setplot const
    let nrun = nrun + 1
    let q = {$run_plot}.qcycle
    let at_mux = {$run_plot}.tfb - {$run_plot}.tref
    let early_now = {$run_plot}.vote gt {$run_plot}.mid
    let ref_delay = {$run_plot}.treftap - {$run_plot}.tref
    let fb_delay = {$run_plot}.tfbtap - {$run_plot}.tfb
    let refbuf_delay = {$run_plot}.tref - {$run_plot}.tin
    let single_skew = {$run_plot}.tfbp - {$run_plot}.trefp
    destroy $run_plot
    let known = place - at_mux
    let side = at_mux gt 0
    * a secant step on one side of zero skew refines that side's slope
    if have_a = 1
      if side = side_a
        if abs(place - sa) gt 1e-15
          if side = 1
            let slope_late = (q - qa) / (place - sa)
          else
            let slope_early = (q - qa) / (place - sa) / early_scale
          end
        end
      end
    end
    let sa = place
    let qa = q
    let side_a = side
    let have_a = 1
    if side = 1
      let slope = slope_late
    else
      let slope = slope_early * early_scale
    end
    let place = sa - q / slope
    * a step across zero skew takes the other side's slope
    let cross = (place - known) gt 0
    if cross ne side
      if cross = 1
        let place = sa - (q + slope * (known - sa)) / slope_late + (known - sa)
      else
        let place = sa - (q + slope * (known - sa)) / (slope_early * early_scale) + (known - sa)
      end
    end
    if abs(place - sa) lt 0.3e-12
      let done = 1
    end
    let n = n + 1
    if n gt 5
      let done = 1
    end
  end
  let codes[step] = code
  let locked[step] = at_mux
  let votes[step] = early_now
  let residual[step] = q / slope
  let single[step] = single_skew
  if step = 1
    let trimslope = (locked[1] - locked[0]) / (codes[1] - codes[0])
  end
  * early means the feedback edge leads; the locked skew rises with the code
  if step lt 5
    if early_now = 0
      let code = code - bit
    end
    let bit = bit / 2
    if step lt 4
      let code = code + bit
    end
  end
  let step = step + 1
end

let trimmed_ps = abs(locked[5]) * 1e12
let reach = abs(locked[0] - locked[6])
let untrimmed_share = locked[0] / reach
let untrimmed_ps = locked[0] * 1e12
let offset_final_ps = locked[5] * 1e12
let final_code = codes[5]
let end_code = codes[6]
let reach_ps = reach * 1e12
let step_ps = trimslope * 1e12
let worst_residual_ps = vecmax(abs(residual)) * 1e12
let tapbuf_ref_delay_ps = ref_delay * 1e12
let tapbuf_fb_delay_ps = fb_delay * 1e12
let refbuf_delay_ps = refbuf_delay * 1e12
let single_final_ps = single[5] * 1e12
let runs = nrun
echo "trimmed_ps = $&trimmed_ps"
echo "untrimmed_share = $&untrimmed_share"
echo "untrimmed_ps = $&untrimmed_ps"
echo "offset_final_ps = $&offset_final_ps"
echo "single_final_ps = $&single_final_ps"
echo "final_code = $&final_code"
echo "end_code = $&end_code"
echo "reach_ps = $&reach_ps"
echo "step_ps = $&step_ps"
echo "worst_residual_ps = $&worst_residual_ps"
echo "tapbuf_ref_delay_ps = $&tapbuf_ref_delay_ps"
echo "tapbuf_fb_delay_ps = $&tapbuf_fb_delay_ps"
echo "refbuf_delay_ps = $&refbuf_delay_ps"
echo "runs = $&runs"
print codes locked single votes residual
.endc
.end
