loop filter preset and leakage

vsup sup 0 {vdd}
rsup sup vdd18 0.5
ven enin 0 {vdd}
ren enin en 1k
xbias en ibiascp ibiasldo vmid vdd18 0 bias
xloadcp ibiascp ibiascp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadldo ibiasldo ibiasldo vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preset from 0.3 V, then released
vpreset presetin 0 pwl(0 0 100n 0 100.05n {vdd} 2.1u {vdd} 2.10005u 0)
rpreset presetin preset 1k
xpreset vctrlpreset preset vmid 0 lfilter

* held open at either end of the control range
rlow lowgate 0 1k
xlow vctrllow lowgate vmid 0 lfilter
rhigh highgate 0 1k
xhigh vctrlhigh highgate vmid 0 lfilter

* loop capacitor: 10 ua for 100 ns into a filter held open
icharge 0 vctrlcap pulse(0 10u 100n 1n 1n 100n 1)
rcapgate capgate 0 1k
xcap vctrlcap capgate vmid 0 lfilter

.ic v(vctrlpreset)=0.3 v(vctrllow)=0.3 v(vctrlhigh)=1.2 v(vctrlcap)=0.3
.tran 1n 4.1u
.option method=trap

.meas tran vmid find v(vmid) at=2u
.meas tran vmid_min min v(vmid) from=100n to=2u
.meas tran vmid_dip_mv param='(vmid-vmid_min)*1e3'
.meas tran preset_error_mv find par('(v(vctrlpreset)-v(vmid))*1e3') at=2u
.meas tran preset_settle when par('abs(v(vctrlpreset)-v(vmid))')=1m fall=1
.meas tran preset_settle_ns param='preset_settle*1e9-100'
.meas tran release_step_mv find par('(v(vctrlpreset)-v(vmid))*1e3') at=2.2u
.meas tran drift_low_start find v(vctrllow) at=0.1u
.meas tran drift_low_end find v(vctrllow) at=4.1u
.meas tran drift_low_mv_per_10ns param='(drift_low_end-drift_low_start)*1e3/400'
.meas tran drift_high_start find v(vctrlhigh) at=0.1u
.meas tran drift_high_end find v(vctrlhigh) at=4.1u
.meas tran drift_high_mv_per_10ns param='(drift_high_end-drift_high_start)*1e3/400'
.meas tran drift_released_start find v(vctrlpreset) at=2.2u
.meas tran drift_released_end find v(vctrlpreset) at=4.1u
.meas tran cap_start find v(vctrlcap) at=90n
.meas tran cap_end find v(vctrlcap) at=220n
.meas tran c_loop_pf param='10u*101n/(cap_end-cap_start)*1e12'
.meas tran drift_released_mv_per_10ns param='(drift_released_end-drift_released_start)*1e3/190'
.end
