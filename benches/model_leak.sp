* common-mode leakage of the running quad, gates stepped in common mode, outputs held

.include ../spice/viomix_top.spice
.param vdd=1.5
.param common=0
.param flo=2.14g alo=0.15 edge=40p

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* RF PINS AT REST
rrfp rfp 0 50
rrfn rfn 0 50

* LO SOURCE
vlop losp 0 dc 0 pulse({-alo} {alo} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
vlon losn 0 dc 0 pulse({alo} {-alo} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
rlop losp lop 50
rlon losn lon 50

* GAIN PINS AT MAXIMUM GAIN
vatt1 att1_n 0 {vdd}
vatt2 att2_n 0 {vdd}
vatt3 att3_n 0 {vdd}

* GATES HELD AT VBN
vgatep gp vbn dc {common}
vgaten gn vbn dc {common}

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
tran 2p 12.15n 2.8n
let difference = i(vholdp) - i(vholdn)
let total = i(vholdp) + i(vholdn)
meas tran difference_a avg difference from=2.8037n to=12.1495n
meas tran total_a avg total from=2.8037n to=12.1495n
print difference_a total_a
.endc
.end
