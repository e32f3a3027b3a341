dline fast band: extracted ring in band 0 at vctrl 0.3 V, injection off
.include ../blocks/ring.sp
.include ../cells/tapbuf.sp
.include ../cells/bbsampler.sp

* quiet reference, feedback selected, every band bit low; the logic rail only sets the corner
vring vring_pin 0 {vring}
rring vring_pin vreg 0.5
vlogic logic 0 {vdd}
vlow low 0 0
rrefp low refp 100
rrefn vreg refn 100
rsel low sel 100
rb0 low b0 100
rb1 low b1 100
rb2 low b2 100
vctrl vctrl_drive 0 0.3
rctrl vctrl_drive vctrl 100

* ring with its tap loads and the analog top's sampler on the feedback nodes
xring refp refn refp refn sel b0 b1 b2 vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s1 fbp fbn vreg 0 ring
cload0 ph0 0 20f
cload1 ph1 0 20f
cload2 ph2 0 20f
cload3 ph3 0 20f
cload4 ph4 0 20f
cload5 ph5 0 20f
cload6 ph6 0 20f
cload7 ph7 0 20f
xsample refp refn fbp fbn early vreg 0 bbsampler
.ic v(s1)={vring} v(xring.out1_n)=0

.options method=trap klu
.tran 10p 30n

* four periods of rising differential crossings once the ring has settled
.meas tran start when v(fbp)=v(fbn) rise=1 td=12n
.meas tran end when v(fbp)=v(fbn) rise=5 td=12n
.meas tran f_fast_mhz param='4/(end-start)/1e6'
.end
