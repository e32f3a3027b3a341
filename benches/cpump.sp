charge pump currents, trim, acquisition and pulses

.param upv=1 dnv=0 env=1 t0v=0 t1v=0 t2v=0 t3v=0 t4v=1 acqupv=0 acqdnv=0

vsup sup 0 {vdd}
rsup sup vdd18 0.5
vhigh high 0 {vdd}
vhold hold 0 0.75

* static pump, its inputs set per run
xbiasstatic high ibiasstatic ibiasspare vmidstatic vdd18 0 bias
xspare ibiasspare ibiasspare vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vup upin 0 {upv*vring}
vupb upbin 0 {(1-upv)*vring}
vdn dnin 0 {dnv*vring}
vdnb dnbin 0 {(1-dnv)*vring}
rup upin up 200
rupb upbin upb 200
rdn dnin dn 200
rdnb dnbin dnb 200
ven en 0 {env*vdd}
vt0 t0 0 {t0v*vdd}
vt1 t1 0 {t1v*vdd}
vt2 t2 0 {t2v*vdd}
vt3 t3 0 {t3v*vdd}
vt4 t4 0 {t4v*vdd}
vacqup acqup 0 {acqupv*vdd}
vacqdn acqdn 0 {acqdnv*vdd}
xpumpstatic up upb dn dnb en t0 t1 t2 t3 t4 acqup acqdn ibiasstatic vctrlstatic vdd18 0 cpump
vmstatic vctrlstatic hold 0

* three 150 ps pulses at 100 MHz from the detector domain
vpulse pulsein 0 pwl(0 0 10n 0 10.03n {vring} 10.15n {vring} 10.18n 0 20n 0 20.03n {vring} 20.15n {vring} 20.18n 0 30n 0 30.03n {vring} 30.15n {vring} 30.18n 0)
vpulseb pulseinb 0 pwl(0 {vring} 10n {vring} 10.03n 0 10.15n 0 10.18n {vring} 20n {vring} 20.03n 0 20.15n 0 20.18n {vring} 30n {vring} 30.03n 0 30.15n 0 30.18n {vring})
vquiet quiet 0 0
vquietb quietb 0 {vring}

* pulsed up and dn together, bias and pump on their own rail for power
vsuppulse suppulse 0 {vdd}
rsuppulse suppulse vddpulse 0.5
xbiaspulse high ibiaspulse ibiaspulseup vmidpulse vddpulse 0 bias
rupboth pulsein upboth 200
rupbboth pulseinb upbboth 200
rdnboth pulsein dnboth 200
rdnbboth pulseinb dnbboth 200
xpumpboth upboth upbboth dnboth dnbboth high 0 0 0 0 high 0 0 ibiaspulse vctrlboth vddpulse 0 cpump
vmboth vctrlboth hold 0

* pulsed up alone and dn alone
xbiasalone high ibiaspulsedn ibiasidle vmidalone vdd18 0 bias
ruponly pulsein uponly 200
rupbonly pulseinb upbonly 200
rdnquiet quiet dnquiet 200
rdnbquiet quietb dnbquiet 200
xpumpup uponly upbonly dnquiet dnbquiet high 0 0 0 0 high 0 0 ibiaspulseup vctrlup vdd18 0 cpump
vmup vctrlup hold 0
rupquiet quiet upquiet 200
rupbquiet quietb upbquiet 200
rdnonly pulsein dnonly 200
rdnbonly pulseinb dnbonly 200
xpumpdn upquiet upbquiet dnonly dnbonly high 0 0 0 0 high 0 0 ibiaspulsedn vctrldn vdd18 0 cpump
vmdn vctrldn hold 0
xidle ibiasidle ibiasidle vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.option method=trap

.control
* up alone, code 16
dc vhold 0.3 1.2 0.05
let up16 = i(vmstatic)*1e6
meas dc iup_03_ua find up16 at=0.3
meas dc iup_075_ua find up16 at=0.75
meas dc iup_12_ua find up16 at=1.2
let iup_min_ua = vecmin(up16)
let iup_max_ua = vecmax(up16)
echo "iup_min_ua = $&iup_min_ua"
echo "iup_max_ua = $&iup_max_ua"
setplot dc1
let upref = up16

* dn alone
alterparam upv=0
alterparam dnv=1
reset
dc vhold 0.3 1.2 0.05
let dn16 = -i(vmstatic)*1e6
meas dc idn_03_ua find dn16 at=0.3
meas dc idn_075_ua find dn16 at=0.75
meas dc idn_12_ua find dn16 at=1.2
let idn_min_ua = vecmin(dn16)
let idn_max_ua = vecmax(dn16)
echo "idn_min_ua = $&idn_min_ua"
echo "idn_max_ua = $&idn_max_ua"

* up and dn together: up minus dn over dn
alterparam upv=1
reset
dc vhold 0.3 1.2 0.05
let mismatch = 100*i(vmstatic)*1e6/dc2.dn16
meas dc mismatch_03_pct find mismatch at=0.3
meas dc mismatch_075_pct find mismatch at=0.75
meas dc mismatch_12_pct find mismatch at=1.2
let mismatch_min_pct = vecmin(mismatch)
let mismatch_max_pct = vecmax(mismatch)
echo "mismatch_min_pct = $&mismatch_min_pct"
echo "mismatch_max_pct = $&mismatch_max_pct"

* en low with up and dn high, then both idle
alterparam env=0
reset
dc vhold 0.3 1.2 0.05
let off = abs(i(vmstatic))*1e9
let off_max_na = vecmax(off)
echo "off_max_na = $&off_max_na"
alterparam env=1
alterparam upv=0
alterparam dnv=0
reset
dc vhold 0.3 1.2 0.05
let idle = abs(i(vmstatic))*1e9
let idle_max_na = vecmax(idle)
echo "idle_max_na = $&idle_max_na"

* trim: codes 17, 15, 0 and 31 against code 16, up alone
alterparam upv=1
alterparam t0v=1
reset
dc vhold 0.3 1.2 0.05
let step = 100*(i(vmstatic)*1e6-dc1.upref)/dc1.upref
meas dc trim_lsb_up_pct find step at=0.75
alterparam t0v=1
alterparam t1v=1
alterparam t2v=1
alterparam t3v=1
alterparam t4v=0
reset
dc vhold 0.3 1.2 0.05
let step = 100*(dc1.upref-i(vmstatic)*1e6)/dc1.upref
meas dc trim_lsb_dn_pct find step at=0.75
alterparam t0v=0
alterparam t1v=0
alterparam t2v=0
alterparam t3v=0
reset
dc vhold 0.3 1.2 0.05
let step = 100*(i(vmstatic)*1e6-dc1.upref)/dc1.upref
meas dc trim_code0_pct find step at=0.75
alterparam t0v=1
alterparam t1v=1
alterparam t2v=1
alterparam t3v=1
alterparam t4v=1
reset
dc vhold 0.3 1.2 0.05
let step = 100*(i(vmstatic)*1e6-dc1.upref)/dc1.upref
meas dc trim_code31_pct find step at=0.75

* acquisition with the pump disabled
alterparam t0v=0
alterparam t1v=0
alterparam t2v=0
alterparam t3v=0
alterparam upv=0
alterparam env=0
alterparam acqupv=1
reset
dc vhold 0.3 1.2 0.05
let acq = i(vmstatic)*1e6
meas dc iacq_up_ua find acq at=0.75
let iacq_up_min_ua = vecmin(acq)
echo "iacq_up_min_ua = $&iacq_up_min_ua"
alterparam acqupv=0
alterparam acqdnv=1
reset
dc vhold 0.3 1.2 0.05
let acq = -i(vmstatic)*1e6
meas dc iacq_dn_ua find acq at=0.75
let iacq_dn_min_ua = vecmin(acq)
echo "iacq_dn_min_ua = $&iacq_dn_min_ua"

* pulses at vctrl = 0.75 V; the static pump idles
alterparam acqdnv=0
alterparam env=1
reset
tran 1n 40n 0 5p
let qup = i(vmup)*1e15
let qdn = -i(vmdn)*1e15
let qnet = i(vmboth)*1e15
meas tran q_up_fc integ qup from=19.9n to=29.9n
meas tran q_dn_fc integ qdn from=19.9n to=29.9n
meas tran q_net_fc integ qnet from=19.9n to=29.9n
let q_net_ps = q_net_fc/(dc1.iup_075_ua*1e-3)
echo "q_net_ps = $&q_net_ps"
let supply = -i(vsuppulse)*1e6
meas tran supply_ua avg supply from=19.9n to=29.9n
let power_uw = supply_ua*v(vddpulse)[0]
echo "power_uw = $&power_uw"
.endc
.end
