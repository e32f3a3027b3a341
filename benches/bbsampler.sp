bbsampler time offset and metastability on ring-node edges
.param delta=0

* regulated rail
vsupply supply 0 {vring}
rsupply supply vreg 0.5
creg vreg 0 20p

* reference and feedback pairs at a ring node's edge rate (20 to 80 percent in about 230 ps
* rising and 135 ps falling at typical) through a cell's output resistance; the n side of
* each pair is the p side's complement
vrefp refp_source 0 pulse(0 {vring} 0.5n 340p 200p 1.3n 2.5n)
rrefp refp_source refp 1k
vrefn refn_source 0 pulse({vring} 0 0.5n 200p 340p 1.44n 2.5n)
rrefn refn_source refn 1k
vfbp fbp_source 0 pulse(0 {vring} {3n+delta} 340p 200p 0.6n 10n)
rfbp fbp_source fbp 1k
vfbn fbn_source 0 pulse({vring} 0 {3n+delta} 200p 340p 0.74n 10n)
rfbn fbn_source fbn 1k

* each node also carries two tap buffer inputs, the mux and the wire
crefp refp 0 20f
crefn refn 0 20f
cfbp fbp 0 20f
cfbn fbn 0 20f

xdut refp refn fbp fbn early vreg 0 bbsampler

* level shifter into the logic
cearly early 0 3f

.control
let steps = vector(3)
let aheads = 10e-12 * 0.1 ^ steps
let delays = vector(3)
let k = 0
let low = -100e-12
let high = 100e-12
let n = 0
while n < 16
  let mid = (low + high) / 2
  alterparam delta = $&mid
  reset
  tran 1p 4.5n 0 1p
  let half = mean(v(vreg)) / 2
  meas tran clk_edge when v(refp)=v(refn) rise=2 > /dev/null
  meas tran d_edge when v(fbp)=v(fbn) rise=1 > /dev/null
  meas tran final_early find v(early) at=4.45n > /dev/null
  if final_early > half
    let low = mid
  else
    let high = mid
  end
  let n = n + 1
end
let skew = d_edge - clk_edge - mid
let offset_ps = ((low + high) / 2 + skew) * 1e12
echo "offset_ps = $&offset_ps"

* decision time with the data edge 10, 1 and 0.1 ps ahead of the flip point
while k < 3
  let point = low - aheads[k]
  alterparam delta = $&point
  reset
  tran 1p 4.5n 0 1p
  let half = mean(v(vreg)) / 2
  meas tran clk_edge when v(refp)=v(refn) rise=2 > /dev/null
  meas tran early_edge when v(early)=$&half rise=1 > /dev/null
  let delays[k] = early_edge - clk_edge
  let k = k + 1
end
let delay_10ps_ps = delays[0] * 1e12
let delay_1ps_ps = delays[1] * 1e12
let delay_100fs_ps = delays[2] * 1e12
let decade_ps = (delays[2] - delays[1]) * 1e12
let window_1ns_ps = 2 * 10 ^ (-(1000 - delay_1ps_ps) / decade_ps)
echo "delay_10ps_ps = $&delay_10ps_ps"
echo "delay_1ps_ps = $&delay_1ps_ps"
echo "delay_100fs_ps = $&delay_100fs_ps"
echo "decade_ps = $&decade_ps"
echo "window_1ns_ps = $&window_1ns_ps"

* state at start-up, before any clock edge
meas tran startup_early_v find v(early) at=0.2n
.endc
.end
