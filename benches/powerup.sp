* power-up with LO and RF running, and a start with IBIAS 5 us late and no LO

.include ../spice/viomix_top.spice
.param vdd=1.5
.param flo=2.14g frf=2.15g
.param arf=4.47m alo=0.15 edge=40p
.param tbias=1n tramp=1u

* SUPPLY AND BIAS
* IBIAS comes up with VDD in the first run and tbias later in the second.
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 {tbias} 0 {tbias+tramp} 50u)

* RF SOURCE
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
* Tied high through 1 kOhm, so they follow VDD as a pin tied high would.
xatt vdd att1_n att2_n att3_n gain_pins

.subckt gain_pins vdd att1_n att2_n att3_n
r1 vdd att1_n 1k
r2 vdd att2_n 1k
r3 vdd att3_n 1k
.ends gain_pins

* FILTER INPUT LOAD
cfp ifp 0 1p
cfn ifn 0 1p
rfilter ifp ifn 40k

xdut vdd 0 rfp rfn lop lon ifp ifn ibias att1_n att2_n att3_n viomix_top

* The default reltol, because npn13G2 stalls the run at 1e-4 as the quad turns on during the ramp.
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames

* RAMP WITH LO AND RF
tran 8p 1.3u 0
* The largest collector less the smallest emitter is the largest VCE of the four devices.
let collector = (v(ifp) + v(ifn) + abs(v(ifp) - v(ifn)))/2
let emitter = (v(xdut.xcore.ep) + v(xdut.xcore.en) - abs(v(xdut.xcore.ep) - v(xdut.xcore.en)))/2
let vce_ramp = vecmax(collector - emitter)
print vce_ramp
set vce_first = "$&vce_ramp"
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata powerup.txt v(ifp) v(ifn) v(rfp) v(rfn)

* LATE IBIAS WITHOUT LO OR RF
* A pulse source breaks the run at every edge even at zero amplitude, and those breakpoints held
* the steps near 13 ps through the whole 7 us, so the LO's period is stretched past the run too.
alterparam flo=100k
alterparam tbias=5u
alterparam tramp=100n
alterparam alo=0
alterparam arf=0
reset
tran 1n 7u
let collector = (v(ifp) + v(ifn) + abs(v(ifp) - v(ifn)))/2
let emitter = (v(xdut.xcore.ep) + v(xdut.xcore.en) - abs(v(xdut.xcore.ep) - v(xdut.xcore.en)))/2
let vce_late = vecmax(collector - emitter)
print vce_late
let vce_max_v = (vce_late + $vce_first + abs(vce_late - $vce_first))/2
print vce_max_v
.endc
.end
