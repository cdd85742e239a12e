* one gm device at the bias of the pair, gm and drain-current noise

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* BIAS
vg g 0 dc 0.67 ac 1
vd d 0 dc 0.25
xm1 d g 0 0 sg13_lv_nmos w=40u l=0.13u ng=20

* DRAIN CURRENT SENSE
fsense 0 sense vd 1
rsense sense 0 1 noisy=0

.control
set filetype=ascii
op
let gm = @n.xm1.nsg13_lv_nmos[gm]
write device_op.raw gm
noise v(sense) vg lin 1 2.141g 2.141g 1
write device_noise.raw all
.endc
.end
