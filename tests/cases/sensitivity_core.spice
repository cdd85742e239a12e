* two-net core for the capacitor copy
.subckt core outp outn lobp vss
r1 outp outn 1k
c1 lobp vss 10f
.ends core
