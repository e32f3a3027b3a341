ldo re-arm bench: en low for 3 us with the pin held, the bias cell feeding the regulator

* pin ramped from zero in 20 ns and held
vsupply vdd18 0 pwl(0 0 20n {vdd})

* en from the control logic: up with the pin, down at 6 us for 3 us, then up again
venable enable 0 pwl(0 0 20n {vdd} 6u {vdd} 6.001u 0 9u 0 9.001u {vdd})
renable enable en 1k

* bias cell as the analog top connects it, pump output returned to the pin
xbias en ibias_cp ibias_ldo vmid vdd18 0 bias
vcp ibias_cp vdd18 0
xldo en ibias_ldo vreg vdd18 0 ldo

* 2 ma, about the ring's draw at lock
rload vreg 0 750

.options method=trap
.tran 1n 15u 0 2n

.control
run
* last time that vreg lies outside 1.455 to 1.545 v, after the pin ramp and after en returns;
* a figure that reaches the end of its window means vreg was still outside there
let outside = abs(v(vreg) - 1.5) gt 45m
let cold_outside = time*outside*(time lt 6u)
let rearm_outside = time*outside*(time gt 9u)
meas tran cold_last max cold_outside from=20n to=6u
meas tran rearm_last max rearm_outside from=9u to=15u
let cold_us = 1e6*(cold_last - 20n)
let rearm_us = 1e6*(rearm_last - 9u)
echo "cold_us = $&cold_us"
echo "rearm_us = $&rearm_us"
meas tran vreg_on find v(vreg) at=5.9u
meas tran vreg_rearm_2us find v(vreg) at=11u
meas tran vreg_end find v(vreg) at=15u
meas tran delayed_off find v(xldo.delayed) at=9u
.endc
.end
