* an emitter bus beside one LO bus: mirrored under the full exchange, unequal per emitter
.subckt mixer_core gp gn ep en lobp lobn vss
C1 ep lobp 4f
C2 en lobn 4f
C3 ep lobn 1.5f
C4 en lobp 1.5f
C5 gp lobp 0.2f
C6 gp vss 10f
C7 gn vss 10f
.ends mixer_core
