two-tone quad connectivity, one or two devices a position

.subckt mixer_core vdd vss gp gn lobp lobn outp outn
xgm_xm1 ep gp vss vss sg13_lv_nmos w=40u l=0.13u ng=20
xgm_xm2 en gn vss vss sg13_lv_nmos w=40u l=0.13u ng=20
xboost_xm1 ep vbp vdd vdd sg13_hv_pmos w=320u l=2u ng=16
X406 outn lobn ep vss npn13g2 nx=1
X410 outn lobp en vss npn13g2 nx=1
X414 outp lobn en vss npn13g2 nx=1
X415 outp lobn en vss npn13g2 nx=1
X418 outp lobp ep vss npn13g2 nx=1
X419 outp lobp ep vss npn13g2 nx=1
.ends mixer_core

.subckt viomix_top vdd vss rfp rfn lop lon ifp ifn
xlo lop lon lobp lobn vss lo_input
xcore vdd vss rfp rfn lobp lobn ifp ifn mixer_core
.ends viomix_top

vdd vdd 0 1.5
xdut vdd 0 rfp rfn lop lon ifp ifn viomix_top
.end
