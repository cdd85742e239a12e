noise bench netlist with the devices of the synthetic noise runs

.subckt rf_part rfp gp vbn
xr1 gp vbn rppd w=0.5u l=20u
.ends rf_part

.subckt gm_part gp gn ep en
xm1 ep gp 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
xm2 en gn 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
.ends gm_part

.subckt core gp gn lobp outp outn vbp vdd
xgm gp gn ep en gm_part
xboost ep vbp vdd vdd boost_part
xquad lobp ep outp quad_part
xload outp vdd vdd vdd sg13_hv_pmos w=340u l=1u ng=34
.ends core

.subckt boost_part ep vbp vdd vb
xm1 ep vbp vdd vb sg13_hv_pmos w=320u l=2u ng=16
.ends boost_part

.subckt quad_part base ep out
xq1 out base ep 0 npn13G2 Nx=1
.ends quad_part

.subckt cmfb_part outp outn
rcm outp outn 40k
.ends cmfb_part

.subckt bias_part vdd vbn
xd vbn vbn 0 0 sg13_hv_nmos w=2u l=1u
.ends bias_part

xrf rfp gp vbn rf_part
xcore gp gn lobp ifp ifn vbp vdd core
xcmfb ifp ifn cmfb_part
xbias vdd vbn bias_part
r1 ifp ifn 40k
