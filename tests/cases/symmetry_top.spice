.subckt viomix_top vdd vss rfp rfn lop lon ifp ifn ibias att1_n att2_n att3_n
C0 rfp vss 1f
R1 rfp vss 1k
C2 rfn vss 1f
R3 rfn vss 1k
C4 lop vss 1f
R5 lop vss 1k
C6 lon vss 1f
R7 lon vss 1k
C8 ifp vss 1.02f
R9 ifp vss 1k
C10 ifn vss 1f
R11 ifn vss 1k
C12 gp vss 1f
R13 gp vss 1k
C14 gn vss 1f
R15 gn vss 1k
C16 lobp vss 1f
R17 lobp vss 1k
C18 lobn vss 1f
R19 lobn vss 1k
C20 xcore_ep vss 1f
R21 xcore_ep vss 1k
C22 xcore_en vss 1f
R23 xcore_en vss 1k
C24 xcore_xgain_step1p vss 1f
R25 xcore_xgain_step1p vss 1k
C26 xcore_xgain_step1n vss 1f
R27 xcore_xgain_step1n vss 1k
C28 xcore_xgain_step2p vss 1f
R29 xcore_xgain_step2p vss 1k
C30 xcore_xgain_step2n vss 1f
R31 xcore_xgain_step2n vss 1k
C32 xcore_xgain_step3p vss 1f
R33 xcore_xgain_step3p vss 1k
C34 xcore_xgain_step3n vss 1f
R35 xcore_xgain_step3n vss 1k
C36 rfp vbn 0.05f
R37 vbn vss 1k
.ends
