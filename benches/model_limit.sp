* quad with its real loads swept at DC over the gate voltage, quad frozen

.include ../spice/viomix_top.spice
.param vdd=1.5
.param state=0.15 common=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* RF AND LO PINS AT REST
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50

* GAIN PINS AT MAXIMUM GAIN
vatt1 att1_n 0 {vdd}
vatt2 att2_n 0 {vdd}
vatt3 att3_n 0 {vdd}

* FROZEN QUAD
vbasep lobp vbq dc {state}
vbasen lobn vbq dc {-state}

* GATE DRIVE
* vgatep sets half the differential gate voltage, and egaten mirrors it onto the other gate.
vcommon gatecm vbn dc {common}
vgatep gp gatecm dc 0
egaten gn gatecm gp gatecm -1

* FILTER INPUT LOAD
cfp ifp 0 1p
cfn ifn 0 1p
rfilter ifp ifn 40k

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
dc vgatep -0.1 0.1 0.005
let vd = 2*(v(gp) - v(gatecm))
wrdata limit.txt vd v(ifp) v(ifn) v(xcore.ep) v(xcore.en)
.endc
.end
