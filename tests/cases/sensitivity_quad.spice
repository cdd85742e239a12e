* quad groups and a load for the offset copy
.subckt quad outp outn lobp lobn ep en vss vdd vbl
x1 outp lobp ep vss npn13g2 nx=1
x2 outp lobp ep vss npn13g2 nx=1
x3 outn lobn ep vss npn13g2 nx=1
x4 outn lobp en vss npn13g2 nx=1
x5 outp lobp en vss npn13g2 nx=1
xload_xm1 outp vbl vdd vdd sg13_hv_pmos w=320u l=1u ng=32
.ends quad
