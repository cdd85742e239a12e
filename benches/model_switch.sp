* quad switching swept at DC over the LO voltage at the bases, outputs held

.include ../spice/viomix_top.spice
.param vdd=1.5
.param gate_p=0 gate_n=0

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

* LO AT THE BASES
* vbasep sets half the differential base voltage, and ebasen mirrors it about VBQ.
vbasep lobp vbq dc 0
ebasen lobn vbq lobp vbq -1

* GATES HELD NEAR VBN
vgatep gp vbn dc {gate_p}
vgaten gn vbn dc {gate_n}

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
* every bipolar's mismatch draw, to compare a seed with the benches that instantiate viomix_top
show q : area
dc vbasep -0.15 0.15 0.0025
let vlo = 2*(v(lobp) - v(vbq))
wrdata switch.txt vlo i(vholdp) i(vholdn) v(xcore.ep) v(xcore.en)
.endc
.end
