* symmetry known answers: pairs unequal in both directions, one coupling without its mirror
.subckt mixer_core vdd vss gp gn ep en lobp lobn outp outn xgain_step1p xgain_step1n xgain_step2p xgain_step2n xgain_step3p xgain_step3n att3_n
C1 gp vss 10f
C2 gn vss 1e-14
C3 ep vss 11f
C4 en vss 9f
C5 lobp lobn 5f
C6 lobp vss 20f
C7 lobn vss 20f
C8 lobp outn 3f
C9 lobn outp 1f
C10 outp 0 101f
C11 outn 0 102f
C12 en outp
+ 4f
C13 xgain_step1p vss 2f
C14 xgain_step1n vss 2.5f
C15 xgain_step2p vss 30f
C16 xgain_step2n vss 30f
C17 xgain_step3p att3_n 1.2e-14
C18 xgain_step3n att3_n 1.0e-14
X1 outp vss cap_cmim w=22u l=22u
.ends mixer_core

* another cell's capacitors stay out
.subckt other outp outn
C1 outp outn 1p
C2 outp 0 1p
.ends other
