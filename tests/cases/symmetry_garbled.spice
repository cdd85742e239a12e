* symmetry: a capacitor value that does not parse
.subckt mixer_core vss gp gn ep en lobp lobn outp outn xgain_step1p xgain_step1n xgain_step2p xgain_step2n xgain_step3p xgain_step3n
C1 gp vss 10f
C2 gn vss 10f
C3 ep vss 10f
C4 en vss 10f
C5 lobp vss 20f
C14 lobn vss 20f
C6 outp vss 100f
C7 outn vss 100 fF
C8 xgain_step1p vss 2f
C9 xgain_step1n vss 2f
C10 xgain_step2p vss 2f
C11 xgain_step2n vss 2f
C12 xgain_step3p vss 2f
C13 xgain_step3n vss 2f
.ends mixer_core
