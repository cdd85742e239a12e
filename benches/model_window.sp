* output window under the two-tone's IF currents, quad frozen, one gain code and polarity

.include ../spice/viomix_top.spice
.param vdd=1.5
.param state=0.15 code=111
.param tone=0 common=0 common_dc=0 polarity=1
.param f1=15meg f2=20meg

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

* IF CURRENTS
* tone is the peak differential current of each tone and common the peak common-mode current
* at f2 - f1, both into the outputs. The common-mode current is cos at f2 - f1, the envelope's
* square of the two sine tones, and keeps its sign when polarity inverts the tones.
itonep1 0 ifp dc 0 sin(0 {polarity*tone/2} {f1} 0 0 0)
itonep2 0 ifp dc 0 sin(0 {polarity*tone/2} {f2} 0 0 0)
itonen1 0 ifn dc 0 sin(0 {-polarity*tone/2} {f1} 0 0 0)
itonen2 0 ifn dc 0 sin(0 {-polarity*tone/2} {f2} 0 0 0)
icommonp 0 ifp dc {common_dc/2} sin({common_dc/2} {common/2} {f2-f1} 0 0 90)
icommonn 0 ifn dc {common_dc/2} sin({common_dc/2} {common/2} {f2-f1} 0 0 90)

* CIRCUIT
* viomix_top's blocks in its own order, so that a seed draws the same mismatch as in the
* benches that instantiate viomix_top, with its inner nets open to the sources above
xrf rfp rfn gp gn vbn 0 rf_input
xlo lop lon lobp lobn vbq 0 lo_input
xcore vdd 0 gp gn lobp lobn ifp ifn vbp vbl vcmfb att1_n att2_n att3_n vwell mixer_core
xcmfb vdd 0 ifp ifn vcmref vbcm vcmfb cmfb_amp
xbias vdd 0 ibias vbn vbp vbl vbq vcmref vwell vbcm ibias vbn vbq bias_gen

* A 1 TOhm shunt on every node lets the operating point converge with the boost replica drawn
* narrow (fault narrow_boost_replica at fast_hot); on the drawn design, in the window of code 011
* with the quad at -0.15 V at fast_hot, it moves the differential output by 0.23 uV at most, of
* a 530 mV swing; the other windows were not compared.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
tran 0.2n 250n 0 0.2n
linearize v(ifp) v(ifn)
wrdata window.txt v(ifp) v(ifn)
.endc
.end
