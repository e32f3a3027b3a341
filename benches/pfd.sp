pfd transfer, reset overlap and enable
.param tdiff=0
.param enable={vring}
.param tref=1n
.param tfb={10n/7}

* regulated rail
vsupply supply 0 {vring}
rsupply supply vreg 0.5
creg vreg 0 20p

* reference and feedback taps through equal tap buffers, feedback at 700 mhz
vrefp ref_pos 0 pulse(0 {vring} {tref} 50p 50p {5n-50p} 10n)
vrefn ref_neg 0 pulse({vring} 0 {tref} 50p 50p {5n-50p} 10n)
rrefp ref_pos ref_inp 100
rrefn ref_neg ref_inn 100
xtapref ref_inp ref_inn ref vreg 0 tapbuf
vfbp fb_pos 0 pulse(0 {vring} {tref+tdiff} 50p 50p {tfb/2-50p} {tfb})
vfbn fb_neg 0 pulse({vring} 0 {tref+tdiff} 50p 50p {tfb/2-50p} {tfb})
rfbp fb_pos fb_inp 100
rfbn fb_neg fb_inn 100
xtapfb fb_inp fb_inn fb vreg 0 tapbuf

* counter window, opens 400 ps or more before either edge
ven en_source 0 pulse(0 {enable} {tref-700p} 50p 50p 1.7n 10n)
ren en_source en 200

xdut ref fb en up upb dn dnb vreg 0 pfd

* level shifter inputs
cup up 0 3f
cupb upb 0 3f
cdn dn 0 3f
cdnb dnb 0 3f
xlup lup up 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlupb lupb upb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldn ldn dn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldnb ldnb dnb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rlup vreg lup 20k
rlupb vreg lupb 20k
rldn vreg ldn 20k
rldnb vreg ldnb 20k

.control
let steps = vector(17)
let tdiffs = (steps - 8) * 37.5e-12
let tdiffs[7] = -5e-12
let tdiffs[9] = 5e-12
let net = vector(17)
let measured = vector(17)
let upwidth = vector(17)
let dnwidth = vector(17)
let k = 0
while k < 17
  let t = tdiffs[k]
  alterparam tdiff = $&t
  reset
  tran 1p 3n 0 1p
  let half = mean(v(vreg)) / 2
  meas tran uprise when v(up)=$&half rise=1 from=0.5n > /dev/null
  meas tran upfall when v(up)=$&half fall=1 from=0.5n > /dev/null
  meas tran dnrise when v(dn)=$&half rise=1 from=0.5n > /dev/null
  meas tran dnfall when v(dn)=$&half fall=1 from=0.5n > /dev/null
  meas tran refedge when v(ref)=$&half rise=1 from=0.5n > /dev/null
  meas tran fbedge when v(fb)=$&half rise=1 from=0.5n > /dev/null
  let measured[k] = fbedge - refedge
  let upwidth[k] = upfall - uprise
  let dnwidth[k] = dnfall - dnrise
  let net[k] = upwidth[k] - dnwidth[k]
  let k = k + 1
end

* overlap, transfer and dead zone, against the edge difference at the pins
let overlap_ps = upwidth[8] * 1e12
let width_difference_ps = (upwidth[8] - dnwidth[8]) * 1e12
let pin_skew_ps = measured[8] * 1e12
let gain = (net[16] - net[0]) / (measured[16] - measured[0])
let small_gain = (net[9] - net[7]) / (measured[9] - measured[7])
let line = gain * (measured - measured[8]) + net[8]
let offset_ps = (net[8] - gain * measured[8]) * 1e12
let linearity_error_ps = vecmax(abs(net - line)) * 1e12
let net_m300_ps = net[0] * 1e12
let net_p300_ps = net[16] * 1e12
let net_m5_ps = net[7] * 1e12
let net_p5_ps = net[9] * 1e12
echo "overlap_ps = $&overlap_ps"
echo "width_difference_ps = $&width_difference_ps"
echo "pin_skew_ps = $&pin_skew_ps"
echo "offset_ps = $&offset_ps"
echo "gain = $&gain"
echo "small_gain = $&small_gain"
echo "linearity_error_ps = $&linearity_error_ps"
echo "net_m300_ps = $&net_m300_ps"
echo "net_m5_ps = $&net_m5_ps"
echo "net_p5_ps = $&net_p5_ps"
echo "net_p300_ps = $&net_p300_ps"

* enable held low
alterparam tdiff = 0
alterparam enable = 0
reset
tran 1p 3n 0 1p
meas tran up_disabled_v max v(up) from=0
meas tran dn_disabled_v max v(dn) from=0
.endc
.end
