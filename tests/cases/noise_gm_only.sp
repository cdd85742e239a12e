* noise bench method on a gm pair alone behind a frozen quad

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param state=1

* RF SOURCE
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rrfp rfsp rfp 50 noisy=0
rrfn rfsn rfn 50 noisy=0

* COUPLING AND GATE BIAS
ccp rfp gp 100p
ccn rfn gn 100p
vbias vbias 0 0.67
rbiasp vbias gp 100k noisy=0
rbiasn vbias gn 100k noisy=0

* OUTPUT LOAD
* The load caps make Z(f_RF) far from Z(f_IF), so a swapped probe shows.
rlp ifp 0 1k noisy=0
rln ifn 0 1k noisy=0
clp ifp 0 1p
cln ifn 0 1p

* OUTPUT PROBE
iprobep 0 ifp dc 0 ac 0
iproben 0 ifn dc 0 ac 0

* CIRCUIT
.subckt gm_pair gp gn dp dn
xm1 dp gp 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
xm2 dn gn 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
.ends gm_pair

* The quad is a pair of ideal current copies, drain p to ifp in state a and to ifn in state b.
.subckt frozen_core gp gn ifp ifn
xgm gp gn dp dn gm_pair
vdp dp 0 0.25
vdn dn 0 0.25
fpp 0 ifp vdp {state}
fpn 0 ifn vdp {1 - state}
fnn 0 ifn vdn {state}
fnp 0 ifp vdn {1 - state}
.ends frozen_core

xcore gp gn ifp ifn frozen_core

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
  alterparam state=0
  reset
end
.endc
.end
