* DSB noise figure at 1 MHz, maximum gain, quad frozen in each LO state

.include ../spice/viomix_top.spice
.param vdd=1.5
.param state=0.15

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* RF SOURCE
* The source resistors are noiseless here; the post script adds the source noise at 290 K.
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rrfp rfsp rfp 50 noisy=0
rrfn rfsn rfn 50 noisy=0

* FROZEN LO
* Each state holds one pair of the quad on with the LO swing at the bases, taken from VBQ.
vfreezep lobp vbq dc {state}
vfreezen lobn vbq dc {-state}

* GAIN PINS AT MAXIMUM GAIN
vatt1 att1_n 0 {vdd}
vatt2 att2_n 0 {vdd}
vatt3 att3_n 0 {vdd}

* FILTER INPUT LOAD
* The filter resistor belongs to the next stage, so it is noiseless.
cfp ifp 0 1p
cfn ifn 0 1p
rfilter ifp ifn 40k noisy=0

* OUTPUT PROBE
* A differential test current at the outputs gives the transimpedance from the quad collectors.
iprobep 0 ifp dc 0 ac 0
iproben 0 ifn dc 0 ac 0

* CIRCUIT
* viomix_top without lo_input, whose bases are driven here.
xrf rfp rfn gp gn vbn 0 rf_input
xcore vdd 0 gp gn lobp lobn ifp ifn vbp vbl vcmfb att1_n att2_n att3_n vwell mixer_core
xcmfb vdd 0 ifp ifn vcmref vbcm vcmfb cmfb_amp
xbias vdd 0 ibias vbn vbp vbl vbq vcmref vwell vbcm ibias vbn vbq bias_gen

.control
set filetype=ascii
foreach side a b

* RF SIDE AT THE RF FREQUENCY
  ac lin 1 2.141g 2.141g
  write rf_gain_{$side}.raw v(ifp) v(ifn)
  noise v(ifp,ifn) vrfp lin 1 2.141g 2.141g 1
  write rf_noise_{$side}.raw all

* BASEBAND SIDE AT 1 MHz
  noise v(ifp,ifn) vrfp lin 1 1meg 1meg 1
  write if_noise_{$side}.raw all

* OUTPUT TRANSIMPEDANCE
  alter vrfp ac=0
  alter vrfn ac=0
  alter iprobep ac=0.5
  alter iproben ac=-0.5
  ac lin 1 2.141g 2.141g
  write rf_probe_{$side}.raw v(ifp) v(ifn)
  ac lin 1 1meg 1meg
  write if_probe_{$side}.raw v(ifp) v(ifn)
  alter vrfp ac=0.5
  alter vrfn ac=0.5
  alter iprobep ac=0
  alter iproben ac=0
  alterparam state=-0.15
  reset
end
.endc
.end
