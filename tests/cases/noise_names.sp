* generator names of kit devices in a .noise run

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ

* SUPPLY AND INPUT
vdd vdd 0 1.2
vin in 0 dc 0.8 ac 1

* CIRCUIT
.subckt stage vdd in out
xm1 out in 0 0 sg13_lv_nmos w=2u l=0.13u
xr1 vdd out 0 rppd w=0.5u l=2u
xq1 vdd in out 0 npn13G2
.ends stage

xstage vdd in out stage
rload out 0 5k

.control
set filetype=ascii
noise v(out) vin lin 1 1meg 1meg 1
write noise_names.raw all
.endc
.end
