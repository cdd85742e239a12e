* output network of one gain code with the quad frozen, differential and common-mode test currents

.include ../spice/viomix_top.spice
.param vdd=1.5
.param state=0.15 code=111 dm=1 cm=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* RF AND LO PINS AT REST
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50

* GAIN PINS
* The code's digits are att1_n, att2_n and att3_n.
vatt1 att1_n 0 {vdd*floor(code/100)}
vatt2 att2_n 0 {vdd*(floor(code/10)-10*floor(code/100))}
vatt3 att3_n 0 {vdd*(code-10*floor(code/10))}

* FROZEN QUAD
vbasep lobp vbq dc {state}
vbasen lobn vbq dc {-state}

* FILTER INPUT LOAD
cfp ifp 0 1p
cfn ifn 0 1p
rfilter ifp ifn 40k

* TEST CURRENT
iprobep 0 ifp dc 0 ac {cm/2+dm/2}
iproben 0 ifn dc 0 ac {cm/2-dm/2}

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
ac lin 4 2.5meg 10meg
let differential = v(ifp) - v(ifn)
let common = (v(ifp) + v(ifn))/2
wrdata output.txt real(differential) imag(differential) real(common) imag(common)
.endc
.end
