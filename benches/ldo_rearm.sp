ldo re-arm bench: en low for 3 us and for the logic's shortest reset with the pin held, the bias cell feeding the regulator

* pin ramped from zero in 20 ns and held
vsupply vdd18 0 pwl(0 0 20n {vdd})

* en from the control logic: up with the pin, down at 6 us for 3 us, down at 13 us for 20 ns;
* 20 ns is the shortest reset, two reference edges of the reset synchroniser
venable enable 0 pwl(0 0 20n {vdd} 6u {vdd} 6.001u 0 9u 0 9.001u {vdd} 13u {vdd} 13.001u 0 13.02u 0 13.021u {vdd})
renable enable en 1k

* bias cell as the analog top connects it, pump output returned to the pin
xbias en ibias_cp ibias_ldo vmid vdd18 0 bias
vcp ibias_cp vdd18 0
xldo en ibias_ldo vreg vdd18 0 ldo

* 2 ma, about the ring's draw at lock
rload vreg 0 750

.options method=trap
.tran 1n 17u 0 2n

.control
run
* last time that vreg lies outside 1.455 to 1.545 v after the pin ramp and after each return of en;
* a figure that reaches the end of its 4 us window means vreg was still outside there, and one
* that never left reads 0
let outside = abs(v(vreg) - 1.5) gt 45m
let cold_outside = time*outside*(time lt 6u)
let rearm_outside = time*outside*(time gt 9u)*(time lt 13u)
let short_outside = time*outside*(time gt 13.02u)
meas tran cold_last max cold_outside from=20n to=6u
meas tran rearm_last max rearm_outside from=9u to=13u
meas tran short_last max short_outside from=13.02u to=17u
let cold_us = 1e6*(cold_last - 20n)*(cold_last gt 20n)
let rearm_us = 1e6*(rearm_last - 9u)*(rearm_last gt 9u)
let rearm_short_us = 1e6*(short_last - 13.02u)*(short_last gt 13.02u)
echo "cold_us = $&cold_us"
echo "rearm_us = $&rearm_us"
echo "rearm_short_us = $&rearm_short_us"
meas tran vreg_rearm_2us find v(vreg) at=11u
meas tran vreg_short_2us find v(vreg) at=15.02u
meas tran vreg_peak max v(vreg) from=9u to=17u
.endc
.end
