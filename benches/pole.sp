* output pole at maximum gain, quad frozen

.include ../spice/viomix_top.spice
.param vdd=1.5

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* RF PORTS
rrfp rfp 0 50
rrfn rfn 0 50

* FROZEN LO
* One pair of the quad is held on with the LO swing at the bases, taken from VBQ.
vfreezep lobp vbq dc 0.15
vfreezen lobn vbq dc -0.15

* GAIN PINS AT MAXIMUM GAIN
vatt1 att1_n 0 {vdd}
vatt2 att2_n 0 {vdd}
vatt3 att3_n 0 {vdd}

* FILTER INPUT LOAD
cfp ifp 0 1p
cfn ifn 0 1p
rfilter ifp ifn 40k

* TEST CURRENT
iprobep 0 ifp dc 0 ac 1
iproben 0 ifn dc 0 ac -1

* CIRCUIT
* viomix_top without lo_input, whose bases are driven here.
xrf rfp rfn gp gn vbn 0 rf_input
xcore vdd 0 gp gn lobp lobn ifp ifn vbp vbl vcmfb att1_n att2_n att3_n vwell mixer_core
xcmfb vdd 0 ifp ifn vcmref vbcm vcmfb cmfb_amp
xbias vdd 0 ibias vbn vbp vbl vbq vcmref vwell vbcm ibias vbn vbq bias_gen

.control
ac dec 50 100k 1g
let z_db = vdb(ifp, ifn)
meas ac z_low_db find z_db at=100k
let corner_db = z_low_db - 3
meas ac pole_hz when z_db=$&corner_db fall=1
let pole_mhz = pole_hz / 1e6
let load_kohm = 10^(z_low_db/20) / 1e3
print pole_mhz load_kohm
.endc
.end
