.subckt pair_cell gp gn ep en vss
xm1 ep gp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xm2 en gn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends

.subckt top_cell gp gn ep en vss
xpair gp gn ep en vss pair_cell
xquad ep vss vss npn13G2 Nx=1
.ends
