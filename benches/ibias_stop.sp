* IBIAS stopped with VDD held: for good, for 2 us, and over a 30 us ramp

.include ../spice/viomix_top.spice
.param vdd=1.5
.param tstop=1u tfall=100n toff=1 trise=100n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias pwl(0 50u {tstop} 50u {tstop+tfall} 0 {tstop+tfall+toff} 0 {tstop+tfall+toff+trise} 50u)

* PORTS AT REST
rrfp rfp 0 50
rrfn rfn 0 50
rlop lop 0 50
rlon lon 0 50
vatt1 att1_n 0 {vdd}
vatt2 att2_n 0 {vdd}
vatt3 att3_n 0 {vdd}

* FILTER INPUT LOAD
cfp ifp 0 1p
cfn ifn 0 1p
rfilter ifp ifn 40k

xdut vdd 0 rfp rfn lop lon ifp ifn ibias att1_n att2_n att3_n viomix_top

.control
save v(ifp) v(ifn) v(xdut.xcore_ep) v(xdut.xcore_en) v(xdut.gp) v(xdut.gn) v(xdut.vbn) v(xdut.xbias_replica_drain)
save v(vdd) v(xdut.xbias_bias_ok)
define larger(a, b) (a + b + abs(a - b))/2
* The largest collector less the smallest emitter is the largest VCE of the four quad devices.
define quad_vce(cp, cn, ep, en) vecmax((cp + cn + abs(cp - cn))/2 - (ep + en - abs(ep - en))/2)
* sg13_lv devices have source and bulk on VSS, so drain, gate and drain to gate cover every pair.
define lv_stress(d, g) vecmax(larger(larger(abs(d), abs(g)), abs(d - g)))

* STOPPED FOR GOOD
tran 10n 60u
let vce_stop = quad_vce(v(ifp), v(ifn), v(xdut.xcore_ep), v(xdut.xcore_en))
let lv_stop = larger(larger(lv_stress(v(xdut.xcore_ep), v(xdut.gp)), lv_stress(v(xdut.xcore_en), v(xdut.gn))), lv_stress(v(xdut.xbias_replica_drain), v(xdut.vbn)))
print vce_stop lv_stop
set vce_stop = "$&vce_stop"
set lv_stop = "$&lv_stop"

* STOPPED FOR 2 US
alterparam toff=2u
reset
tran 10n 30u
let vce_dropout = quad_vce(v(ifp), v(ifn), v(xdut.xcore_ep), v(xdut.xcore_en))
let lv_dropout = larger(larger(lv_stress(v(xdut.xcore_ep), v(xdut.gp)), lv_stress(v(xdut.xcore_en), v(xdut.gn))), lv_stress(v(xdut.xbias_replica_drain), v(xdut.vbn)))
print vce_dropout lv_dropout
set vce_dropout = "$&vce_dropout"
set lv_dropout = "$&lv_dropout"

* RAMPED DOWN OVER 30 US
alterparam toff=1
alterparam tfall=30u
reset
tran 10n 90u
* IBIAS, in percent of its 50 uA, when bias_gen reads it as lost
let half_vdd = vecmax(v(vdd))/2
meas tran lost_s when v(xdut.xbias_bias_ok)=$&half_vdd fall=1
let ibias_lost_pct = 100*(1 - (lost_s - 1e-6)/30e-6)
print ibias_lost_pct
let vce_ramp = quad_vce(v(ifp), v(ifn), v(xdut.xcore_ep), v(xdut.xcore_en))
let lv_ramp = larger(larger(lv_stress(v(xdut.xcore_ep), v(xdut.gp)), lv_stress(v(xdut.xcore_en), v(xdut.gn))), lv_stress(v(xdut.xbias_replica_drain), v(xdut.vbn)))
print vce_ramp lv_ramp

let quad_vce_v = larger(larger(vce_ramp, $vce_stop), $vce_dropout)
let lv_device_v = larger(larger(lv_ramp, $lv_stop), $lv_dropout)
print quad_vce_v lv_device_v
.endc
.end
