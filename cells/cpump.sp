.subckt cpump up upb dn dnb en t0 t1 t2 t3 t4 acq_up acq_dn ibias vctrl vdd18 vss

* bias input and nmos reference
xmpbias ibias ibias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua diode
xmpnref vbn ibias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 11.25 ua, 9/8 of ibias
xmnref0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit diode
xmnref1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit diode

* up gate bias, replica loop trims the diode current
xmpvbp0 vbp vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit diode
xmpvbp1 vbp vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit diode
xmpvbp2 vbp vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit diode
xmpvbp3 vbp vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit diode
xmnvbp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 9 ua sink

* dn source, 16 units of 5.6 ua
xmndn0 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn1 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn2 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn3 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn4 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn5 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn6 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn7 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn8 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn9 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn10 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn11 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn12 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn13 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn14 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmndn15 ndn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit

* up source, 28.5 fixed units of 2.25 ua plus the trim in half units (1.125 ua, 1.25 percent),
* all mirrors of vbp, so the trim stays a fixed share of the pump current. The detector and
* pump favour up by about 3.5 units (30 ps of lock skew in the offset bench at every corner),
* so code 16 gives 82 ua against dn's 90 ua and the trim keeps its reach on both sides; a half
* unit moves the lock by about 4 ps
xmpupfix0 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix1 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix2 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix3 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix4 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix5 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix6 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix7 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix8 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix9 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix10 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix11 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix12 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix13 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix14 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix15 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix16 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix17 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix18 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix19 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix20 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix21 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix22 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix23 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix24 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix25 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix26 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfix27 pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmpupfixhalf pup vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit, centres the trim
xmptrim0u0 pup gtrim0 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmntrimpass0 gtrim0 t0 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass
xmptrimoff0 gtrim0 t0 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pull-up
xmptrim1u0 pup gtrim1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim1u1 pup gtrim1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmntrimpass1 gtrim1 t1 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass
xmptrimoff1 gtrim1 t1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pull-up
xmptrim2u0 pup gtrim2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim2u1 pup gtrim2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim2u2 pup gtrim2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim2u3 pup gtrim2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmntrimpass2 gtrim2 t2 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass
xmptrimoff2 gtrim2 t2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pull-up
xmptrim3u0 pup gtrim3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim3u1 pup gtrim3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim3u2 pup gtrim3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim3u3 pup gtrim3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim3u4 pup gtrim3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim3u5 pup gtrim3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim3u6 pup gtrim3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim3u7 pup gtrim3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmntrimpass3 gtrim3 t3 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass
xmptrimoff3 gtrim3 t3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pull-up
xmptrim4u0 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u1 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u2 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u3 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u4 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u5 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u6 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u7 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u8 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u9 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u10 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u11 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u12 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u13 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u14 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmptrim4u15 pup gtrim4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim half unit
xmntrimpass4 gtrim4 t4 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass
xmptrimoff4 gtrim4 t4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pull-up

* steering switches
* pmos switch bodies sit on pup, since well bias at vdd18 raised their threshold
xmpswout vctrl upsel pup pup sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up to vctrl
xmpswdum dummy upselb pup pup sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up to dummy
xmnswout vctrl dnsel ndn vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ dn from vctrl
xmnswdum dummy dnselb ndn vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ dn from dummy

* replica of a balanced pump (40 up units), one eighth scale
xmprepsrc0 prep vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmprepsrc1 prep vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmprepsrc2 prep vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmprepsrc3 prep vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmprepsrc4 prep vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmprepsw xrep vss prep prep sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch replica
xmnrepsw xrep vdd18 nrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch replica
xmnrepsrc0 nrep vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xmnrepsrc1 nrep vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dn unit
xcrep xrep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dominant pole, 1 pf
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds dummy during pulses

* dummy follower, rail to rail input, output gain 8 for trim imbalance
xmpfoltail folsp ibias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 6 ua tail
xmpfolinp fola vctrl folsp folsp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos pair
xmpfolinn foln2 dummy folsp folsp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos pair
xmnfoltail folsn vbn vss vss sky130_fd_pr__nfet_01v8 w=4.27 l=1 ad=1.2383 as=1.2383 pd=9.12 ps=9.12 $ 6 ua tail
xmnfolinp folc vctrl folsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos pair
xmnfolinn folp2 dummy folsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos pair
xmnfolda fola fola vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink sum diode
xmnfoldn2 foln2 foln2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair diode
xmnfolmn2 folc foln2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fold to source sum
xmpfoldc folc folc vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source sum diode
xmpfoldp2 folp2 folp2 vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair diode
xmpfolmp2 fola folp2 vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold to sink sum
xmpfolout dummy folc vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ gain 8
xmnfolout dummy fola vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gain 8

* replica amplifier, holds xrep at vctrl
xmpreptail repsp ibias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 1 ua tail
xmprepinp repa xrep repsp repsp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos pair
xmprepinn repn2 vctrl repsp repsp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos pair
xmnreptail repsn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=1 ad=0.2059 as=0.2059 pd=2 ps=2 $ 1 ua tail
xmnrepinp repc xrep repsn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos pair
xmnrepinn repp2 vctrl repsn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos pair
xmnrepda repa repa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink sum diode
xmnrepdn2 repn2 repn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair diode
xmnrepmn2 repc repn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fold to source sum
xmprepdc repc repc vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ source sum diode
xmprepdp2 repp2 repp2 vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pair diode
xmprepmp2 repa repp2 vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fold to sink sum
xmprepout vbp repc vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gain 1
xmnrepout vbp repa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gain 1

* level shifters from the detector domain, upls follows up
* a high input leaves its direct pull-up only vdd18 - vreg (0.3 V) of drive, below the pmos
* threshold, so the pull-downs barely fight and 150 ps pulses pass
xmnlsupa uplsb up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down
xmnlsupb upls upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down
xmplsupda uplsb up vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ direct pull-up
xmplsupdb upls upb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ direct pull-up
xmplsupxa uplsb upls vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross keeper
xmplsupxb upls uplsb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross keeper
xmnlsdna dnlsb dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down
xmnlsdnb dnls dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down
xmplsdnda dnlsb dn vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ direct pull-up
xmplsdndb dnls dnb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ direct pull-up
xmplsdnxa dnlsb dnls vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross keeper
xmplsdnxb dnls dnlsb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross keeper

* enable gating and switch drive
* each switch pair takes its two phases one stage after the gating, one through an inverter
* and one through an always-on transmission gate, so both switches of a pair move together;
* both output switches hang on inverters and both dummy switches on transmission gates
xmpien enb en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic size
xmnien enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xmpnorupa norupmid uplsb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch driver
xmpnorupb upgate enb norupmid vdd18 sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch driver
xmnnorupa upgate uplsb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch driver
xmnnorupb upgate enb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch driver
* the output inverters are skewed so that up and dn deliver equal charge for 150 ps pulses
xmpiup upsel upgate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch driver
xmniup upsel upgate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch driver
xmntgup upselb vdd18 upgate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay match
xmptgup upselb vss upgate vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ delay match
xmpnanddna dngate dnls vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch driver
xmpnanddnb dngate en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch driver
xmnnanddna dngate dnls nanddnmid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch driver
xmnnanddnb nanddnmid en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch driver
xmpidn dnsel dngate vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ switch driver
xmnidn dnsel dngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch driver
xmntgdn dnselb vdd18 dngate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay match
xmptgdn dnselb vss dngate vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ delay match

* acquisition current, 3 i_cp / 32 each way, 10 to 15 mv a cycle on the loop capacitor
xmpacq vctrl gacqup vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=8.1 l=1 ad=2.349 as=2.349 pd=17.58 ps=17.58 $ 3 i_cp / 32
xmnacqpassup gacqup acq_up vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass
xmpacqoff gacqup acq_up vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pull-up
xmnacq vctrl gacqdn vss vss sky130_fd_pr__nfet_01v8 w=6.15 l=1 ad=1.7835 as=1.7835 pd=13.58 ps=13.58 $ 3 i_cp / 32
xmnacqpassdn gacqdn acq_dn vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pass
xmpiacq acqdnb acq_dn vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
xmniacq acqdnb acq_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
xmnacqoff gacqdn acqdnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate pull-down

cw_vctrl vctrl vss 20f $ wire estimate
.ends cpump
