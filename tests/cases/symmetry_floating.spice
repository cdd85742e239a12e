* symmetry: a floating piece beside each output, under names of its own
.subckt mixer_core outp outn vss
C1 gp vss 1f
C2 gn vss 1f
C3 ep vss 1f
C4 en vss 1f
C5 lobp vss 1f
C6 lobn vss 1f
C7 xgain_step1p vss 1f
C8 xgain_step1n vss 1f
C9 xgain_step2p vss 1f
C10 xgain_step2n vss 1f
C11 xgain_step3p vss 1f
C12 xgain_step3n vss 1f
C13 outp vss 10f
C14 outn vss 11f
C15 net_left outp 2f
C16 net_left vss 2f
C17 net_right outn 2f
C18 net_right vss 2f
X1 gp gn ep en lobp lobn outp outn xgain_step1p xgain_step1n xgain_step2p xgain_step2n xgain_step3p xgain_step3n vss block
Rfloat0 net_left 0 1e15
Rfloat1 net_right 0 1e15
.ends mixer_core
