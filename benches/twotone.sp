* two-tone intermodulation at maximum gain

.include ../spice/viomix_top.spice
.param vdd=1.5
.param flo=2.14g f1=2.155g f2=2.16g
.param arf=25.15m alo=0.15 edge=40p

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* RF SOURCE
* -25 dBm per tone available from 100 Ohm differential is 50.3 mV peak EMF across both sides.
* Each tone has its own source, because ngspice keeps only the last of two sin() on one source.
vrfp1 rfsp1 0 dc 0 sin(0 {arf} {f1} 0 0 0)
vrfp2 rfsp rfsp1 dc 0 sin(0 {arf} {f2} 0 0 0)
vrfn1 rfsn1 0 dc 0 sin(0 {arf} {f1} 0 0 180)
vrfn2 rfsn rfsn1 dc 0 sin(0 {arf} {f2} 0 0 180)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO SOURCE
vlop losp 0 dc 0 pulse({-alo} {alo} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
vlon losn 0 dc 0 pulse({alo} {-alo} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
rlop losp lop 50
rlon losn lon 50

* GAIN PINS AT MAXIMUM GAIN
vatt1 att1_n 0 {vdd}
vatt2 att2_n 0 {vdd}
vatt3 att3_n 0 {vdd}

* FILTER INPUT LOAD
cfp ifp 0 1p
cfn ifn 0 1p
rfilter ifp ifn 40k

xdut vdd 0 rfp rfn lop lon ifp ifn ibias att1_n att2_n att3_n viomix_top

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(rfsp) v(rfsn)
tran 5p 250n 50n
linearize v(ifp) v(ifn) v(rfp) v(rfn) v(rfsp) v(rfsn)
wrdata twotone.txt v(ifp) v(ifn) v(rfp) v(rfn) v(rfsp) v(rfsn)
.endc
.end
