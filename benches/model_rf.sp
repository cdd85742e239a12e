* RF input, gm pair and frozen quad at 2.15 GHz, outputs held

.include ../spice/viomix_top.spice
.param vdd=1.5
.param state=0.15

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* RF SOURCE
* One volt of differential EMF behind 50 Ohm a side.
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* LO PINS AT REST
rlop lop 0 50
rlon lon 0 50

* GAIN PINS AT MAXIMUM GAIN
vatt1 att1_n 0 {vdd}
vatt2 att2_n 0 {vdd}
vatt3 att3_n 0 {vdd}

* FROZEN QUAD
vbasep lobp vbq dc {state}
vbasen lobn vbq dc {-state}

* OUTPUTS HELD AT VCMREF
* A buffer copies VCMREF, because the outputs' current would pull bias_gen's own node away.
ehold held 0 vcmref 0 1
vholdp ifp held dc 0
vholdn ifn held dc 0

* CIRCUIT
* viomix_top's blocks in its own order, so that a seed draws the same mismatch as in the
* benches that instantiate viomix_top, with its inner nets open to the sources above
xrf rfp rfn gp gn vbn 0 rf_input
xlo lop lon lobp lobn vbq 0 lo_input
xcore vdd 0 gp gn lobp lobn ifp ifn vbp vbl vcmfb att1_n att2_n att3_n vwell mixer_core
xcmfb vdd 0 ifp ifn vcmref vbcm vcmfb cmfb_amp
xbias vdd 0 ibias vbn vbp vbl vbq vcmref vwell vbcm ibias vbn vbq bias_gen

.control
set wr_singlescale
set wr_vecnames
op
ac lin 1 2.15g 2.15g
let pin = v(rfp) - v(rfn)
let gate = v(gp) - v(gn)
let quad = i(vholdp) - i(vholdn)
wrdata rf.txt real(pin) imag(pin) real(gate) imag(gate) real(quad) imag(quad)
.endc
.end
