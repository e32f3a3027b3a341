ldo output noise on vreg from 10 khz to 50 mhz, biased by the bias cell, at the lock load and 10 ma

vsupply vdd18 0 {vdd} ac 1
venable en 0 {vdd}

* bias cell as the analog top connects it, pump output returned to the pin
xbias en ibias_cp ibias_ldo vmid vdd18 0 bias
vcp ibias_cp vdd18 0

* regulator on its own supply branch, so its quiescent current is read alone
vldo vdd18 ldo_supply 0
xldo en ibias_ldo vreg ldo_supply 0 ldo

* noiseless load; the output capacitance is the regulator's own
iload vreg 0 4m

* klu breaks .noise
.options sparse

.control
* lock load, 4 ma
alter iload dc=4m
op
let vreg_lock_v = v(vreg)
let quiescent_lock_ua = 1e6*i(vldo) - 4000
let quiescent_lock_mw = 1e-3*quiescent_lock_ua*v(vdd18)
echo "vreg_lock_v = $&vreg_lock_v"
echo "quiescent_lock_ua = $&quiescent_lock_ua"
echo "quiescent_lock_mw = $&quiescent_lock_mw"
set vreg_lock = "$&vreg_lock_v"
noise v(vreg) vsupply dec 50 10k 50meg 1
* integrated output noise of every device and generator
print all
let noise_lock = 1e6*onoise_total
set noise_lock = "$&noise_lock"
setplot previous
let at_1mhz = (real(frequency) gt 0.999e6)*(real(frequency) lt 1.001e6)
let density_lock = 1e9*mean(onoise_spectrum*at_1mhz)/mean(at_1mhz)
set density_lock = "$&density_lock"

* heavy load, 10 ma
alter iload dc=10m
op
let vreg_heavy_v = v(vreg)
let quiescent_heavy_ua = 1e6*i(vldo) - 10000
echo "vreg_heavy_v = $&vreg_heavy_v"
echo "quiescent_heavy_ua = $&quiescent_heavy_ua"
set vreg_heavy = "$&vreg_heavy_v"
noise v(vreg) vsupply dec 50 10k 50meg 1
print all
let noise_heavy = 1e6*onoise_total
set noise_heavy = "$&noise_heavy"
setplot previous
let at_1mhz = (real(frequency) gt 0.999e6)*(real(frequency) lt 1.001e6)
let density_heavy = 1e9*mean(onoise_spectrum*at_1mhz)/mean(at_1mhz)
set density_heavy = "$&density_heavy"

* a run that did not regulate (a reference stuck off, a wrong operating point) divides by zero
let regulated = ($vreg_lock gt 1.4)*($vreg_lock lt 1.6)*($vreg_heavy gt 1.4)*($vreg_heavy lt 1.6)
let noise_lock_uv = $noise_lock/regulated
let noise_heavy_uv = $noise_heavy/regulated
let noise_uv_rms = noise_lock_uv*(noise_lock_uv ge noise_heavy_uv) + noise_heavy_uv*(noise_lock_uv lt noise_heavy_uv)
let density_lock_nv = $density_lock/regulated
let density_heavy_nv = $density_heavy/regulated
echo "noise_lock_uv = $&noise_lock_uv"
echo "noise_heavy_uv = $&noise_heavy_uv"
echo "noise_uv_rms = $&noise_uv_rms"
echo "density_lock_nv = $&density_lock_nv"
echo "density_heavy_nv = $&density_heavy_nv"
.endc
.end
