* conversion gain at each attenuation code

.include ../spice/viomix_top.spice
.param vdd=1.5
.param flo=2.14g frf=2.15g
.param arf=4.47m alo=0.15 edge=40p

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* RF SOURCE
* -40 dBm available from 100 Ohm differential is 8.94 mV peak EMF across both sides.
* The ac values serve only the switch share at the end.
vrfp rfsp 0 dc 0 ac 0.5 sin(0 {arf} {frf} 0 0 0)
vrfn rfsn 0 dc 0 ac 0.5 180 sin(0 {arf} {frf} 0 0 180)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO SOURCE
vlop losp 0 dc 0 pulse({-alo} {alo} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
vlon losn 0 dc 0 pulse({alo} {-alo} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
rlop losp lop 50
rlon losn lon 50

* GAIN PINS
* Codes 111, 011, 001 and 000 on ATT1_N ATT2_N ATT3_N are 0, 4, 8 and 12 dB of attenuation.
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
save v(ifp) v(ifn) v(rfp) v(rfn)
* step nets by their names in the extracted core, where xgain.step1p becomes xgain_step1p
save v(xdut.xcore.xgain_step1p) v(xdut.xcore.xgain_step1n) v(xdut.xcore.xgain_step2p)
save v(xdut.xcore.xgain_step2n) v(xdut.xcore.xgain_step3p) v(xdut.xcore.xgain_step3n)
tran 5p 150n 50n
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata steps0.txt v(ifp) v(ifn) v(rfp) v(rfn)
alter vatt1 0
tran 5p 150n 50n
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata steps1.txt v(ifp) v(ifn) v(rfp) v(rfn)
alter vatt2 0
tran 5p 150n 50n
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata steps2.txt v(ifp) v(ifn) v(rfp) v(rfn)
alter vatt3 0
tran 5p 150n 50n
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata steps3.txt v(ifp) v(ifn) v(rfp) v(rfn)

* SWITCH SHARE
* With every switch on, each switch's share of the voltage across its branch is its
* on-resistance over the branch resistance. The op holds one pair of the quad on, since
* the LO sources start at their low level, so a 10 MHz ac run sees the output network.
ac lin 1 10meg 10meg
let output = mag(v(ifp) - v(ifn))
let switch1_share_pct = 100 * mag(v(xdut.xcore.xgain_step1p) - v(xdut.xcore.xgain_step1n)) / output
let switch2_share_pct = 100 * mag(v(xdut.xcore.xgain_step2p) - v(xdut.xcore.xgain_step2n)) / output
let switch3_share_pct = 100 * mag(v(xdut.xcore.xgain_step3p) - v(xdut.xcore.xgain_step3n)) / output
print switch1_share_pct switch2_share_pct switch3_share_pct
.endc
.end
