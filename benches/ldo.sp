ldo short bench: start-up, output level, load step, 20 mhz supply rejection, quiescent current

* supply with a 20 mhz, 50 mv peak-to-peak tone from 12.5 us
vsupply supply 0 sin({vdd} 25m 20meg 12.5u)
rsupply supply vdd18 0.1

* enable from the control logic, bias current sunk by the bias cell; both turn off at 27 us
venable enable 0 pwl(0 0 100n 0 101n {vdd} 27u {vdd} 27.001u 0)
renable enable en 1k
ibias ibias 0 pwl(0 10u 27u 10u 27.001u 0)

xldo en ibias vreg vdd18 0 ldo

* load: 0.5 ma resistive share plus a stepped current source to 10 ma, above the ring's draw in
* band 0 at ff; the locked rows' texts still say 0.5 to 5 ma, this bench covers 0.5 to 10 ma
vsense vreg load 0
rload load 0 {vring/0.5m}
iload load 0 pwl(0 0 2.5u 0 2.6u 0.5m 5.5u 0.5m 5.6u 0 7.5u 0 7.501u 9.5m 10u 9.5m 10.001u 0 17u 0 17.1u 9.5m 27u 9.5m 27.001u 0)

.options method=trap
.tran 0.1n 30u 0 0.25n

.control
run

* start-up, 2 us after enable
meas tran start_vreg find v(vreg) at=2.1u

* dc at 1 ma load
meas tran vreg_v avg v(vreg) from=5u to=5.5u
meas tran vdd_avg avg v(vdd18) from=5u to=5.5u
meas tran supply_avg avg i(vsupply) from=5u to=5.5u
meas tran load_avg avg i(vsense) from=5u to=5.5u
let quiescent_ua = 1e6*(-supply_avg - load_avg)
let quiescent_mw = 1e3*(-supply_avg - load_avg)*vdd_avg
echo "quiescent_ua = $&quiescent_ua"
echo "quiescent_mw = $&quiescent_mw"

* output level over 0.5 to 10 ma, steady and with the tone: 1 ma at 5 to 5.5 us, 0.5 ma at 7 to 7.5 us,
* 10 ma at 9.5 to 10 us, 0.5 ma with the tone at 16 to 17 us and 10 ma with the tone at 26 to 27 us;
* the load steps themselves are measured by undershoot and overshoot
meas tran level_min1 min v(vreg) from=5u to=5.5u
meas tran level_max1 max v(vreg) from=5u to=5.5u
meas tran level_min2 min v(vreg) from=7u to=7.5u
meas tran level_max2 max v(vreg) from=7u to=7.5u
meas tran level_min3 min v(vreg) from=9.5u to=10u
meas tran level_max3 max v(vreg) from=9.5u to=10u
meas tran level_min4 min v(vreg) from=16u to=17u
meas tran level_max4 max v(vreg) from=16u to=17u
meas tran level_min5 min v(vreg) from=26u to=27u
meas tran level_max5 max v(vreg) from=26u to=27u
compose level_mins values $&level_min1 $&level_min2 $&level_min3 $&level_min4 $&level_min5
compose level_maxs values $&level_max1 $&level_max2 $&level_max3 $&level_max4 $&level_max5
let vreg_min_v = vecmin(level_mins)
let vreg_max_v = vecmax(level_maxs)
echo "vreg_min_v = $&vreg_min_v"
echo "vreg_max_v = $&vreg_max_v"

* load step 0.5 to 10 ma at 7.5 us, back to 0.5 ma at 10 us
meas tran low_before avg v(vreg) from=7.3u to=7.5u
meas tran step_min min v(vreg) from=7.5u to=10u
meas tran high_final avg v(vreg) from=9.8u to=10u
meas tran step_max max v(vreg) from=10u to=12.5u
meas tran low_final avg v(vreg) from=12.3u to=12.5u
let start_error_mv = 1000*abs(start_vreg - low_before)
echo "start_error_mv = $&start_error_mv"
* start-up settling: last time before the 2.5 us load step that vreg lies more than 2 mv from its 0.5 ma level
let start_outside = time*(abs(v(vreg) - low_before) gt 2m)*(time lt 2.5u)
meas tran settled_start max start_outside from=0.1u to=2.5u
let start_settle_ns = 1e9*(settled_start - 100n)
echo "start_settle_ns = $&start_settle_ns"
let undershoot_mv = 1000*(low_before - step_min)
let overshoot_mv = 1000*(step_max - high_final)
let load_regulation_mv = 1000*(low_final - high_final)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "load_regulation_mv = $&load_regulation_mv"

* settling into 5 mv of the final level
let deviation_up = abs(v(vreg) - high_final)
let deviation_down = abs(v(vreg) - low_final)
meas tran settled_up when deviation_up=5m cross=last from=7.5u to=10u
meas tran settled_down when deviation_down=5m cross=last from=10u to=12.5u
let settle_up_ns = 1e9*(settled_up - 7.5u)
let settle_down_ns = 1e9*(settled_down - 10u)
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"

* supply rejection at 20 mhz, 0.5 ma and 10 ma, the light window 6 us and the heavy one 9 us after
* the last load step, so that the recovery from a 9.5 ma step is not read as ripple
meas tran supply_pp pp v(vdd18) from=16u to=17u
meas tran ripple_light pp v(vreg) from=16u to=17u
meas tran ripple_heavy pp v(vreg) from=26u to=27u
let ripple_light_mv = 1000*ripple_light
let ripple_heavy_mv = 1000*ripple_heavy
let ripple_worst = ripple_light*(ripple_light ge ripple_heavy) + ripple_heavy*(ripple_light lt ripple_heavy)
let ripple_mv = 1000*ripple_worst
let rejection_db = 20*log10(supply_pp/ripple_worst)
let supply_pp_mv = 1000*supply_pp
echo "supply_pp_mv = $&supply_pp_mv"
echo "ripple_light_mv = $&ripple_light_mv"
echo "ripple_heavy_mv = $&ripple_heavy_mv"
echo "ripple_mv = $&ripple_mv"
echo "rejection_db = $&rejection_db"

* shut down by en
meas tran off_supply avg i(vsupply) from=29.5u to=30u
let off_current_ua = -1e6*off_supply
echo "off_current_ua = $&off_current_ua"
meas tran off_vreg find v(vreg) at=30u
.endc
.end
