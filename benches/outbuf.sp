outbuf short bench: 700 mhz clock at vreg level into 300 ff

vsupply supply 0 {vdd}
rsupply supply vdd18 0.1
vring ring 0 {vring}
rring ring vreg 0.1

* tapbuf-like drive, 50 ps edges through a source resistance
vclock clock 0 pulse(0 {vring} 0 50p 50p {0.5/700meg - 50p} {1/700meg})
rclock clock in 200

xoutbuf in clk_out vreg vdd18 0 outbuf
cload clk_out 0 300f

.options method=trap
.tran 1p 30n 0 5p

.control
run
let period = 1/700e6
let high = 0.9*v(vdd18)
let low = 0.1*v(vdd18)
let half = 0.5*v(vdd18)
let half_in = 0.5*v(vreg)

meas tran rise_start when v(clk_out)=low rise=15
meas tran rise_end when v(clk_out)=high rise=15
meas tran fall_start when v(clk_out)=high fall=15
meas tran fall_end when v(clk_out)=low fall=15
let rise_ps = 1e12*(rise_end - rise_start)
let fall_ps = 1e12*(fall_end - fall_start)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

meas tran out_up when v(clk_out)=half rise=15
meas tran out_down when v(clk_out)=half fall=15
meas tran out_next when v(clk_out)=half rise=16
let duty_pct = 100*(out_down - out_up)/(out_next - out_up)
echo "duty_pct = $&duty_pct"

meas tran in_up when v(in)=half_in rise=15
meas tran in_down when v(in)=half_in fall=15
let delay_rise_ps = 1e12*(out_up - in_up)
let delay_fall_ps = 1e12*(out_down - in_down)
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"

* power over ten whole cycles
let start = 10*period
let stop = 20*period
meas tran vdd_current avg i(vsupply) from=$&start to=$&stop
meas tran vreg_current avg i(vring) from=$&start to=$&stop
meas tran vdd_level avg v(vdd18) from=$&start to=$&stop
meas tran vreg_level avg v(vreg) from=$&start to=$&stop
let vdd18_power_mw = -1e3*vdd_current*vdd_level
let vreg_power_mw = 1e3*(0 - vreg_current)*vreg_level
let power_mw = vdd18_power_mw + vreg_power_mw
echo "vdd18_power_mw = $&vdd18_power_mw"
echo "vreg_power_mw = $&vreg_power_mw"
echo "power_mw = $&power_mw"
.endc
.end
