ldo loop phase margin and supply rejection, small signal

vsupply vdd18 0 {vdd} ac 0
venable en 0 {vdd}
ibias ibias 0 10u

xldo en ibias vreg vdd18 0 ldo
iload vreg 0 0.5m

* the loop is opened at the error amplifier input: the capacitor keeps the dc loop closed,
* and at ac the source sets the node, so the divider sees only the gate it drives
cbreak xldo.feedback break 1
vbreak break 0 dc 0 ac 0
iinject 0 vreg dc 0 ac 0

* the start-up delay sits at the pin with en high; without the hint, the operating point at ss with
* 10 ma fell back to a transient start and came out with no loop gain
.nodeset v(xldo.delayed)={vdd}

.control
* feedback factor with the loop closed, then forward gain with the input forced
* light load, 0.5 ma
alter iload dc=0.5m
alter cbreak c=1e-18
alter iinject acmag=1
ac dec 20 1k 1g
let beta = v(xldo.feedback)/v(vreg)
set beta_plot = $curplot
alter cbreak c=1
alter iinject acmag=0
alter vbreak acmag=1
ac dec 20 1k 1g
let loop_gain = -v(vreg)*{$beta_plot}.beta
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover_light when loop_db=0
meas ac phase_light find loop_phase when loop_db=0
meas ac dc_gain_light_db find loop_db at=1k
let pm = 180 + phase_light
let ugf = crossover_light/1e6
echo "pm_light_deg = $&pm"
echo "ugf_light_mhz = $&ugf"
alter vbreak acmag=0
alter cbreak c=1e-18
alter vsupply acmag=1
ac lin 1 20meg 20meg
let psrr = -db(v(vreg))
echo "psrr_light_db = $&psrr"
alter vsupply acmag=0

* heavy load, 10 ma, above the ring's draw in band 0 at ff (the locked row's text says 5 ma)
alter iload dc=10m
alter cbreak c=1e-18
alter iinject acmag=1
ac dec 20 1k 1g
let beta = v(xldo.feedback)/v(vreg)
set beta_plot = $curplot
alter cbreak c=1
alter iinject acmag=0
alter vbreak acmag=1
ac dec 20 1k 1g
let loop_gain = -v(vreg)*{$beta_plot}.beta
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover_heavy when loop_db=0
meas ac phase_heavy find loop_phase when loop_db=0
meas ac dc_gain_heavy_db find loop_db at=1k
let pm = 180 + phase_heavy
let ugf = crossover_heavy/1e6
echo "pm_heavy_deg = $&pm"
echo "ugf_heavy_mhz = $&ugf"
alter vbreak acmag=0
alter cbreak c=1e-18
alter vsupply acmag=1
ac lin 1 20meg 20meg
let psrr = -db(v(vreg))
echo "psrr_heavy_db = $&psrr"
alter vsupply acmag=0
.endc
.end
