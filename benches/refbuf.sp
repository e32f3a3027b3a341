refbuf delays, edges and crossing skew

* regulated rail
vsupply supply 0 {vring}
rsupply supply vreg 0.5
creg vreg 0 20p

* 100 mhz reference from a 50 ohm source at the vdd18 swing
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref ref_source ref_in 50

* control voltage and band 3, near the 700 mhz lock point at typical
vcontrol control_source 0 0.675
rcontrol control_source vctrl 1k
cfilter vctrl 0 2p
vlogic logic 0 {vdd}
rband0 logic b0 100
rband1 logic b1 100
rband2 0 b2 100

xdut ref_in refp refn srefp srefn vctrl b0 b1 b2 vreg 0 refbuf

* stage one's secondary pair behind the mux pass gates
cmuxsp srefp 0 10f
cmuxsn srefn 0 10f

* mux pass gates and dcell inputs, then one tap buffer input each
cmuxp refp 0 15f
cmuxn refn 0 15f
xtapp tapp refp vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xtapn tapp refp 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xtapbp tapn refn vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xtapbn tapn refn 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

.tran 1p 21.5n 0 2p

* second reference cycle, after start-up, edges at 10 and 90 percent
.meas tran in_rise when v(ref_in)={vdd/2} rise=2
.meas tran in_fall when v(ref_in)={vdd/2} fall=2
.meas tran refp_rise when v(refp)={vring/2} rise=2
.meas tran refp_fall when v(refp)={vring/2} fall=2
.meas tran refn_rise when v(refn)={vring/2} rise=2
.meas tran refn_fall when v(refn)={vring/2} fall=2
.meas tran cross_rise when v(refp)=v(refn) rise=2
.meas tran cross_fall when v(refp)=v(refn) fall=2
.meas tran delay_rise_ps param='(cross_rise - in_rise) * 1e12'
.meas tran delay_fall_ps param='(cross_fall - in_fall) * 1e12'
.meas tran skew_rise_ps param='(refp_rise - refn_fall) * 1e12'
.meas tran skew_fall_ps param='(refp_fall - refn_rise) * 1e12'
.meas tran early_rise when v(srefp)=v(srefn) rise=2
.meas tran early_fall when v(srefp)=v(srefn) fall=2
.meas tran lead_rise_ps param='(cross_rise - early_rise) * 1e12'
.meas tran lead_fall_ps param='(cross_fall - early_fall) * 1e12'
.meas tran cross_rise_v find v(refp) when v(refp)=v(refn) rise=2
.meas tran cross_fall_v find v(refp) when v(refp)=v(refn) fall=2
.meas tran refp_rise_time trig v(refp) val={0.1*vring} rise=2 targ v(refp) val={0.9*vring} rise=2
.meas tran refp_fall_time trig v(refp) val={0.9*vring} fall=2 targ v(refp) val={0.1*vring} fall=2
.meas tran refn_rise_time trig v(refn) val={0.1*vring} rise=2 targ v(refn) val={0.9*vring} rise=2
.meas tran refn_fall_time trig v(refn) val={0.9*vring} fall=2 targ v(refn) val={0.1*vring} fall=2
.meas tran refp_rise_ps param='refp_rise_time * 1e12'
.meas tran refp_fall_ps param='refp_fall_time * 1e12'
.meas tran refn_rise_ps param='refn_rise_time * 1e12'
.meas tran refn_fall_ps param='refn_fall_time * 1e12'
.meas tran supply_current avg i(vsupply) from=11n to=21n
.meas tran supply_ua param='-supply_current * 1e6'
.end
