* LO input to the quad bases at the LO and its odd harmonics, quad at its crossing

.include ../spice/viomix_top.spice
.param vdd=1.5


* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* LO SOURCE
* One volt of differential EMF behind 50 Ohm a side.
vlop losp 0 dc 0 ac 0.5
vlon losn 0 dc 0 ac 0.5 180
rlop losp lop 50
rlon losn lon 50

* RF PINS AT REST
rrfp rfp 0 50
rrfn rfn 0 50

* GAIN PINS AT MAXIMUM GAIN
vatt1 att1_n 0 {vdd}
vatt2 att2_n 0 {vdd}
vatt3 att3_n 0 {vdd}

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
foreach harmonic 1 3 5 7 9 11 13
  let frequency = 2.14g*$harmonic
  ac lin 1 $&frequency $&frequency
  let base = v(lobp) - v(lobn)
  wrdata lo_{$harmonic}.txt real(base) imag(base)
end
.endc
.end
