device side split on a two-level deck

.subckt stage in out mid vss
xgm mid in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
rload out mid 1k
.ends stage

.subckt core gp out vss
xstage gp out drain vss stage
xboost drain bias vdd vdd sg13_hv_pmos w=8u
+ l=2u ng=2
c1 out 0 1p $ output capacitor
.ends core

xcore gp ifp 0 core
xfeed gp vbn rppd w=0.5u l=20u
vbn vbn 0 0.6
.control
xnot a b c
.endc
.end
