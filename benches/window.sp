* output window at maximum gain with the LO running and no RF

.include ../spice/viomix_top.spice
.param vdd=1.5
.param flo=2.14g alo=0.15 edge=40p

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* RF PORTS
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

* FILTER INPUT LOAD
cfp ifp 0 1p
cfn ifn 0 1p
rfilter ifp ifn 40k

xdut vdd 0 rfp rfn lop lon ifp ifn ibias att1_n att2_n att3_n viomix_top

.control
save v(ifp) v(ifn) v(xdut.lobp) v(xdut.lobn) v(xdut.xcore.ep) v(xdut.xcore.en) v(xdut.vbq) v(xdut.vcmref) v(xdut.vbl) v(xdut.vcmfb)
* saturation voltage of a fixed load at the operating point, where both quad pairs share the current
op
let load_vdss_v = @n.xdut.xcore.xload_xm1.nsg13_hv_pmos[vdss]
print load_vdss_v
tran 2p 40n 20n
meas tran vbq_v avg v(xdut.vbq) from=20n to=40n
meas tran base_high_v max v(xdut.lobp) from=20n to=40n
meas tran base_low_v min v(xdut.lobp) from=20n to=40n
* the on device's VBE at the base peak
let vbe_p = v(xdut.lobp) - v(xdut.xcore.ep)
meas tran vbe_v max vbe_p from=20n to=40n
meas tran emitter_v avg v(xdut.xcore.ep) from=20n to=40n
let output_cm = (v(ifp) + v(ifn))/2
meas tran output_cm_v avg output_cm from=20n to=40n
meas tran vcmref_v avg v(xdut.vcmref) from=20n to=40n
let lo_base_v = (base_high_v - base_low_v)/2
print lo_base_v
.endc
.end
