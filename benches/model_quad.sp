* pair and quad under a two-tone with the LO running, outputs held

.include ../spice/viomix_top.spice
.param vdd=1.5
.param flo=2.14g f1=2.16g f2=2.165g
.param arf=25.15m alo=0.15 edge=40p

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* RF SOURCE
* The tones sit at LO + 20 and LO + 25 MHz, so that f2 - f1 falls at 5 MHz as in the two-tone
* bench, with no third- or fifth-order product on it. 3 f1 - 2 f2 falls at 10 MHz.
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

* OUTPUTS HELD AT VCMREF
* A buffer copies VCMREF, because the outputs' current would pull bias_gen's own node away.
* Each output is held through 100 nH, so it is held at baseband and left free at the RF and the
* LO. Held at every frequency, the drawn core shows only a third of its own IM2.
ehold held 0 vcmref 0 1
lholdp ifp heldp 100n
lholdn ifn heldn 100n
vholdp heldp held dc 0
vholdn heldn held dc 0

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
save i(vholdp) i(vholdn) v(rfsp) v(rfsn)
tran 5p 230n 30n
linearize i(vholdp) i(vholdn) v(rfsp) v(rfsn)
wrdata quad.txt i(vholdp) i(vholdn) v(rfsp) v(rfsn)
.endc
.end
