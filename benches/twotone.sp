* two-tone intermodulation at one gain code and RF polarity

.include ../spice/viomix_top.spice
.param vdd=1.5
.param flo=2.14g f1=2.155g f2=2.16g
.param arf=25.15m alo=0.15 edge=40p
* rfsign=-1 inverts both RF tones, lo_scale sets the LO drive, att1 to att3 the gain pins (1 is high)
.param rfsign=1 lo_scale=1 att1=1 att2=1 att3=1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* RF SOURCE
* -25 dBm per tone available from 100 Ohm differential is 50.3 mV peak EMF across both sides.
* Each tone has its own source, because ngspice keeps only the last of two sin() on one source.
vrfp1 rfsp1 0 dc 0 sin(0 {rfsign*arf} {f1} 0 0 0)
vrfp2 rfsp rfsp1 dc 0 sin(0 {rfsign*arf} {f2} 0 0 0)
vrfn1 rfsn1 0 dc 0 sin(0 {rfsign*arf} {f1} 0 0 180)
vrfn2 rfsn rfsn1 dc 0 sin(0 {rfsign*arf} {f2} 0 0 180)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO SOURCE
vlop losp 0 dc 0 pulse({-alo*lo_scale} {alo*lo_scale} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
vlon losn 0 dc 0 pulse({alo*lo_scale} {-alo*lo_scale} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
rlop losp lop 50
rlon losn lon 50

* GAIN PINS
vatt1 att1_n 0 {att1*vdd}
vatt2 att2_n 0 {att2*vdd}
vatt3 att3_n 0 {att3*vdd}

* FILTER INPUT LOAD
cfp ifp 0 1p
cfn ifn 0 1p
rfilter ifp ifn 40k

xdut vdd 0 rfp rfn lop lon ifp ifn ibias att1_n att2_n att3_n viomix_top

* QUAD PROBES
* The quad devices go by their names in our merged extraction: Q1 x414 to x417 and Q2 x418 to
* x421 on ep, Q3 x406 to x409 and Q4 x410 to x413 on en. viomix.twotone checks each name against
* the run's own netlist, so a redrawn core that renumbers them fails instead of summing the wrong
* side. [ie] leaves out only the outer base-emitter overlap charge, about 0.2 fF a device.

.control
set wr_singlescale
set wr_vecnames
set quad_ep = ( @q.xdut.xcore.x414.qnpn13g2[ie] @q.xdut.xcore.x415.qnpn13g2[ie] @q.xdut.xcore.x416.qnpn13g2[ie] @q.xdut.xcore.x417.qnpn13g2[ie] @q.xdut.xcore.x418.qnpn13g2[ie] @q.xdut.xcore.x419.qnpn13g2[ie] @q.xdut.xcore.x420.qnpn13g2[ie] @q.xdut.xcore.x421.qnpn13g2[ie] )
set quad_en = ( @q.xdut.xcore.x406.qnpn13g2[ie] @q.xdut.xcore.x407.qnpn13g2[ie] @q.xdut.xcore.x408.qnpn13g2[ie] @q.xdut.xcore.x409.qnpn13g2[ie] @q.xdut.xcore.x410.qnpn13g2[ie] @q.xdut.xcore.x411.qnpn13g2[ie] @q.xdut.xcore.x412.qnpn13g2[ie] @q.xdut.xcore.x413.qnpn13g2[ie] )
set waves = ( v(ifp) v(ifn) v(rfp) v(rfn) v(rfsp) v(rfsn) v(xdut.lobp) v(xdut.lobn) $quad_ep $quad_en )
save $waves
* every bipolar's mismatch draw, to compare a seed with the model's block runs
op
show q : area
tran 5p 250n 50n
linearize $waves
wrdata twotone.txt $waves
.endc
.end
