* top_cell, extracted by Magic
.subckt top_cell gp gn ep en vss
X0 ep gp vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 vss gp ep vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 en gn vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u pre_layout=0
X3 en gn vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=9p ps=1m w=2u l=0.13u pre_layout=0
X5 ep vss vss npn13G2 Nx=1
C0 ep vss 12.5f
C1 gp gn 0.8f
.ends
