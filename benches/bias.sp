bias start-up and currents

* ramped supply with en tied high
vsupa supa 0 pwl(0 0 10u {vdd})
rsupa supa vdda 1
rena supa ena 1k
xbiasa ena icpa ildoa vmida vdda 0 bias
vmcpa rxa icpa 0
vmldoa rxb ildoa 0
xrxcpa rxa rxa vrx vrx sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxldoa rxb rxb vrx vrx sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steady supply, en pulsed
vsupb supb 0 {vdd}
rsupb supb vddb 1
venb enin 0 pwl(0 0 20u 0 20.0001u {vdd} 40u {vdd} 40.0001u 0)
renb enin enb 1k
xbiasb enb icpb ildob vmidb vddb 0 bias
vmcpb rxc icpb 0
vmldob rxd ildob 0
xrxcpb rxc rxc vrx vrx sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxldob rxd rxd vrx vrx sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfilter vctrl preset vmidb 0 lfilter
vpreset presetin 0 {vdd}
rpreset presetin preset 1k

* receivers on their own rail
vrxsup vrx 0 {vdd}

.tran 10n 50u
.option method=trap

* ramp with en high
.meas tran ramp_icp_ua find par('i(vmcpa)*1e6') at=18u
.meas tran ramp_ildo_ua find par('i(vmldoa)*1e6') at=18u
.meas tran ramp_vmid find v(vmida) at=18u
.meas tran ramp_start when i(vmcpa)=9u rise=1
.meas tran ramp_start_us param='ramp_start*1e6'

* en rising on a steady supply
.meas tran off_icp_na avg par('i(vmcpb)*1e9') from=15u to=19u
.meas tran off_ildo_na avg par('i(vmldob)*1e9') from=15u to=19u
.meas tran off_vmid_mv find par('v(vmidb)*1e3') at=19u
.meas tran off_supply_na avg par('i(vsupb)*-1e9') from=15u to=19u
.meas tran en_start when i(vmcpb)=9u rise=1
.meas tran en_start_us param='en_start*1e6-20'
.meas tran icp_ua find par('i(vmcpb)*1e6') at=38u
.meas tran ildo_ua find par('i(vmldob)*1e6') at=38u
.meas tran vmid find v(vmidb) at=38u
.meas tran vmid_ratio param='vmid/vdd'
.meas tran vctrl_preset find v(vctrl) at=38u
.meas tran supply_ua avg par('i(vsupb)*-1e6') from=36u to=38u
.meas tran power_uw param='supply_ua*vdd'

* en falling
.meas tran stop_icp_na avg par('i(vmcpb)*1e9') from=45u to=49u
.meas tran stop_vmid_mv find par('v(vmidb)*1e3') at=49u
.end
