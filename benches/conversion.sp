* conversion gain and supply current at maximum gain

.include ../spice/viomix_top.spice
.param vdd=1.5
.param flo=2.14g frf=2.15g
.param arf=4.47m alo=0.15 edge=40p

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* RF SOURCE
* -40 dBm available from 100 Ohm differential is 8.94 mV peak EMF across both sides.
vrfp rfsp 0 dc 0 sin(0 {arf} {frf} 0 0 0)
vrfn rfsn 0 dc 0 sin(0 {arf} {frf} 0 0 180)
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
save v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) v(xdut.vcmref)
tran 5p 150n 50n
meas tran idd_a avg i(vdd) from=50n to=150n
let idd_ma = -1000*idd_a
let output_cm = (v(ifp) + v(ifn))/2
meas tran output_cm_v avg output_cm from=50n to=150n
meas tran vcmref_v avg v(xdut.vcmref) from=50n to=150n
print idd_ma
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata conversion.txt v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
