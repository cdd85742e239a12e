v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=VBN}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VBP}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=VBL}
C {iopin.sym} -300 -140 0 0 {name=p7 lab=VBQ}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=VCMREF}
C {iopin.sym} -300 -100 0 0 {name=p9 lab=VWELL}
C {iopin.sym} -300 -80 0 0 {name=p10 lab=VBCM}
C {iopin.sym} -300 -40 0 0 {name=p11 lab=IBIAS_SENSE}
C {iopin.sym} -300 -20 0 0 {name=p12 lab=VBN_SENSE}
C {iopin.sym} -300 0 0 0 {name=p13 lab=VBQ_SENSE}
T {Each loop closes outside the cell through its SENSE port, which the level above joins to the output it senses, so a testbench can break it.} -300 40 0 0 0.2 0.2 {}
T {VBE AND PTAT CORE} -60 170 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 280 0 0 {name=M2 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 310 180 310 {lab=ctat_gate}
C {lab_pin.sym} 180 310 0 1 {name=l1 lab=ctat_gate}
N 80 280 20 280 {lab=ctat_gate}
C {lab_pin.sym} 20 280 0 0 {name=l2 lab=ctat_gate}
N 120 250 180 250 {lab=VDD}
C {lab_pin.sym} 180 250 0 1 {name=l3 lab=VDD}
N 120 280 180 280 {lab=VDD}
C {lab_pin.sym} 180 280 0 1 {name=l4 lab=VDD}
T {CTAT master, 4 fingers of 1.67 uA} 20 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 280 0 0 {name=M3 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 310 580 310 {lab=vbe}
C {lab_pin.sym} 580 310 0 1 {name=l5 lab=vbe}
N 480 280 420 280 {lab=ctat_gate}
C {lab_pin.sym} 420 280 0 0 {name=l6 lab=ctat_gate}
N 520 250 580 250 {lab=VDD}
C {lab_pin.sym} 580 250 0 1 {name=l7 lab=VDD}
N 520 280 580 280 {lab=VDD}
C {lab_pin.sym} 580 280 0 1 {name=l8 lab=VDD}
T {as M2, feeds VBE/R1 and the bases into vbe} 420 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 280 0 0 {name=M4 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 310 980 310 {lab=ptat_gate}
C {lab_pin.sym} 980 310 0 1 {name=l9 lab=ptat_gate}
N 880 280 820 280 {lab=ptat_gate}
C {lab_pin.sym} 820 280 0 0 {name=l10 lab=ptat_gate}
N 920 250 980 250 {lab=VDD}
C {lab_pin.sym} 980 250 0 1 {name=l11 lab=VDD}
N 920 280 980 280 {lab=VDD}
C {lab_pin.sym} 980 280 0 1 {name=l12 lab=VDD}
T {PTAT master, 4 fingers of 1.67 uA} 820 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 280 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 250 1380 250 {lab=ctat_gate}
C {lab_pin.sym} 1380 250 0 1 {name=l13 lab=ctat_gate}
N 1280 280 1220 280 {lab=IBIAS_SENSE}
C {lab_pin.sym} 1220 280 0 0 {name=l14 lab=IBIAS_SENSE}
N 1320 310 1380 310 {lab=VSS}
C {lab_pin.sym} 1380 310 0 1 {name=l15 lab=VSS}
N 1320 280 1380 280 {lab=VSS}
C {lab_pin.sym} 1380 280 0 1 {name=l16 lab=VSS}
T {long, holds the IBIAS pin near VBE so Q1 stays active} 1220 350 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 100 450 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N 120 420 180 420 {lab=IBIAS}
C {lab_pin.sym} 180 420 0 1 {name=l17 lab=IBIAS}
N 80 450 20 450 {lab=vbe}
C {lab_pin.sym} 20 450 0 0 {name=l18 lab=vbe}
N 120 480 180 480 {lab=VSS}
C {lab_pin.sym} 180 480 0 1 {name=l19 lab=VSS}
N 120 450 180 450 {lab=VSS}
C {lab_pin.sym} 180 450 0 1 {name=l20 lab=VSS}
T {takes all of IBIAS, high-density side} 20 520 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 500 450 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
N 520 420 580 420 {lab=IBIAS}
C {lab_pin.sym} 580 420 0 1 {name=l21 lab=IBIAS}
N 480 450 420 450 {lab=IBIAS}
C {lab_pin.sym} 420 450 0 0 {name=l22 lab=IBIAS}
N 520 480 580 480 {lab=vbe}
C {lab_pin.sym} 580 480 0 1 {name=l23 lab=vbe}
N 520 450 580 450 {lab=VSS}
C {lab_pin.sym} 580 450 0 1 {name=l24 lab=VSS}
T {clamp, Q1 sinks IBIAS before VDD is up, off in use} 420 520 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 900 450 0 0 {name=C1 model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
N 900 420 900 390 {lab=IBIAS}
C {lab_pin.sym} 900 390 0 0 {name=l25 lab=IBIAS}
N 900 480 900 510 {lab=vbe}
C {lab_pin.sym} 900 510 0 0 {name=l26 lab=vbe}
T {3.2 pF Miller across Q1, loop crosses at 2.7 MHz} 820 520 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1300 450 0 0 {name=R1 w=0.5u l=114.1u model=rppd body=VSS spiceprefix=X b=1 m=1}
N 1300 420 1300 390 {lab=vbe}
C {lab_pin.sym} 1300 390 0 0 {name=l27 lab=vbe}
N 1300 480 1300 510 {lab=VSS}
C {lab_pin.sym} 1300 510 0 0 {name=l28 lab=VSS}
T {118k, VBE/R1 = 6.7 uA CTAT unit} 1220 520 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 100 620 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 120 590 180 590 {lab=ptat_gate}
C {lab_pin.sym} 180 590 0 1 {name=l29 lab=ptat_gate}
N 80 620 20 620 {lab=vbe}
C {lab_pin.sym} 20 620 0 0 {name=l30 lab=vbe}
N 120 650 180 650 {lab=ptat_emitter}
C {lab_pin.sym} 180 650 0 1 {name=l31 lab=ptat_emitter}
N 120 620 180 620 {lab=VSS}
C {lab_pin.sym} 180 620 0 1 {name=l32 lab=VSS}
T {1 of 8, density 1/60 of Q1} 20 690 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 500 620 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
N 520 590 580 590 {lab=ptat_gate}
C {lab_pin.sym} 580 590 0 1 {name=l33 lab=ptat_gate}
N 480 620 420 620 {lab=vbe}
C {lab_pin.sym} 420 620 0 0 {name=l34 lab=vbe}
N 520 650 580 650 {lab=ptat_emitter}
C {lab_pin.sym} 580 650 0 1 {name=l35 lab=ptat_emitter}
N 520 620 580 620 {lab=VSS}
C {lab_pin.sym} 580 620 0 1 {name=l36 lab=VSS}
T {1 of 8, density 1/60 of Q1} 420 690 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 900 620 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
N 920 590 980 590 {lab=ptat_gate}
C {lab_pin.sym} 980 590 0 1 {name=l37 lab=ptat_gate}
N 880 620 820 620 {lab=vbe}
C {lab_pin.sym} 820 620 0 0 {name=l38 lab=vbe}
N 920 650 980 650 {lab=ptat_emitter}
C {lab_pin.sym} 980 650 0 1 {name=l39 lab=ptat_emitter}
N 920 620 980 620 {lab=VSS}
C {lab_pin.sym} 980 620 0 1 {name=l40 lab=VSS}
T {1 of 8, density 1/60 of Q1} 820 690 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1300 620 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
N 1320 590 1380 590 {lab=ptat_gate}
C {lab_pin.sym} 1380 590 0 1 {name=l41 lab=ptat_gate}
N 1280 620 1220 620 {lab=vbe}
C {lab_pin.sym} 1220 620 0 0 {name=l42 lab=vbe}
N 1320 650 1380 650 {lab=ptat_emitter}
C {lab_pin.sym} 1380 650 0 1 {name=l43 lab=ptat_emitter}
N 1320 620 1380 620 {lab=VSS}
C {lab_pin.sym} 1380 620 0 1 {name=l44 lab=VSS}
T {1 of 8, density 1/60 of Q1} 1220 690 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 100 790 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
N 120 760 180 760 {lab=ptat_gate}
C {lab_pin.sym} 180 760 0 1 {name=l45 lab=ptat_gate}
N 80 790 20 790 {lab=vbe}
C {lab_pin.sym} 20 790 0 0 {name=l46 lab=vbe}
N 120 820 180 820 {lab=ptat_emitter}
C {lab_pin.sym} 180 820 0 1 {name=l47 lab=ptat_emitter}
N 120 790 180 790 {lab=VSS}
C {lab_pin.sym} 180 790 0 1 {name=l48 lab=VSS}
T {1 of 8, density 1/60 of Q1} 20 860 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 500 790 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
N 520 760 580 760 {lab=ptat_gate}
C {lab_pin.sym} 580 760 0 1 {name=l49 lab=ptat_gate}
N 480 790 420 790 {lab=vbe}
C {lab_pin.sym} 420 790 0 0 {name=l50 lab=vbe}
N 520 820 580 820 {lab=ptat_emitter}
C {lab_pin.sym} 580 820 0 1 {name=l51 lab=ptat_emitter}
N 520 790 580 790 {lab=VSS}
C {lab_pin.sym} 580 790 0 1 {name=l52 lab=VSS}
T {1 of 8, density 1/60 of Q1} 420 860 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 900 790 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
N 920 760 980 760 {lab=ptat_gate}
C {lab_pin.sym} 980 760 0 1 {name=l53 lab=ptat_gate}
N 880 790 820 790 {lab=vbe}
C {lab_pin.sym} 820 790 0 0 {name=l54 lab=vbe}
N 920 820 980 820 {lab=ptat_emitter}
C {lab_pin.sym} 980 820 0 1 {name=l55 lab=ptat_emitter}
N 920 790 980 790 {lab=VSS}
C {lab_pin.sym} 980 790 0 1 {name=l56 lab=VSS}
T {1 of 8, density 1/60 of Q1} 820 860 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1300 790 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
N 1320 760 1380 760 {lab=ptat_gate}
C {lab_pin.sym} 1380 760 0 1 {name=l57 lab=ptat_gate}
N 1280 790 1220 790 {lab=vbe}
C {lab_pin.sym} 1220 790 0 0 {name=l58 lab=vbe}
N 1320 820 1380 820 {lab=ptat_emitter}
C {lab_pin.sym} 1380 820 0 1 {name=l59 lab=ptat_emitter}
N 1320 790 1380 790 {lab=VSS}
C {lab_pin.sym} 1380 790 0 1 {name=l60 lab=VSS}
T {1 of 8, density 1/60 of Q1} 1220 860 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1700 790 0 0 {name=R2 w=1u l=63.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1700 760 1700 730 {lab=ptat_emitter}
C {lab_pin.sym} 1700 730 0 0 {name=l61 lab=ptat_emitter}
N 1700 820 1700 850 {lab=VSS}
C {lab_pin.sym} 1700 850 0 0 {name=l62 lab=VSS}
T {16.5k, delta VBE/R2 = 6.7 uA PTAT unit} 1620 860 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 960 0 0 {name=M5A l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 930 180 930 {lab=IBIAS}
C {lab_pin.sym} 180 930 0 1 {name=l63 lab=IBIAS}
N 120 990 180 990 {lab=ibias_pulldown_1}
C {lab_pin.sym} 180 990 0 1 {name=l64 lab=ibias_pulldown_1}
N 80 960 20 960 {lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l65 lab=VDD}
N 120 960 180 960 {lab=VSS}
C {lab_pin.sym} 180 960 0 1 {name=l66 lab=VSS}
T {pull-down, IBIAS low when absent, 0.6% of IBIAS} 20 1030 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 960 0 0 {name=M5B l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 930 580 930 {lab=ibias_pulldown_1}
C {lab_pin.sym} 580 930 0 1 {name=l67 lab=ibias_pulldown_1}
N 520 990 580 990 {lab=ibias_pulldown_2}
C {lab_pin.sym} 580 990 0 1 {name=l68 lab=ibias_pulldown_2}
N 480 960 420 960 {lab=VDD}
C {lab_pin.sym} 420 960 0 0 {name=l69 lab=VDD}
N 520 960 580 960 {lab=VSS}
C {lab_pin.sym} 580 960 0 1 {name=l70 lab=VSS}
T {chain, 2 of 4} 420 1030 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 960 0 0 {name=M5C l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 930 980 930 {lab=ibias_pulldown_2}
C {lab_pin.sym} 980 930 0 1 {name=l71 lab=ibias_pulldown_2}
N 920 990 980 990 {lab=ibias_pulldown_3}
C {lab_pin.sym} 980 990 0 1 {name=l72 lab=ibias_pulldown_3}
N 880 960 820 960 {lab=VDD}
C {lab_pin.sym} 820 960 0 0 {name=l73 lab=VDD}
N 920 960 980 960 {lab=VSS}
C {lab_pin.sym} 980 960 0 1 {name=l74 lab=VSS}
T {chain, 3 of 4} 820 1030 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 960 0 0 {name=M5D l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 930 1380 930 {lab=ibias_pulldown_3}
C {lab_pin.sym} 1380 930 0 1 {name=l75 lab=ibias_pulldown_3}
N 1320 990 1380 990 {lab=VSS}
C {lab_pin.sym} 1380 990 0 1 {name=l76 lab=VSS}
N 1280 960 1220 960 {lab=VDD}
C {lab_pin.sym} 1220 960 0 0 {name=l77 lab=VDD}
N 1320 960 1380 960 {lab=VSS}
C {lab_pin.sym} 1380 960 0 1 {name=l78 lab=VSS}
T {chain, 4 of 4} 1220 1030 0 0 0.20 0.20 {}
T {VBN REPLICA} -60 1130 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1240 0 0 {name=M6C l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 1270 180 1270 {lab=VBN}
C {lab_pin.sym} 180 1270 0 1 {name=l79 lab=VBN}
N 80 1240 20 1240 {lab=ctat_gate}
C {lab_pin.sym} 20 1240 0 0 {name=l80 lab=ctat_gate}
N 120 1210 180 1210 {lab=VDD}
C {lab_pin.sym} 180 1210 0 1 {name=l81 lab=VDD}
N 120 1240 180 1240 {lab=VDD}
C {lab_pin.sym} 180 1240 0 1 {name=l82 lab=VDD}
T {4 CTAT fingers, the VBE share} 20 1310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1240 0 0 {name=M6P l=2u w=140u ng=35 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 1270 580 1270 {lab=VBN}
C {lab_pin.sym} 580 1270 0 1 {name=l83 lab=VBN}
N 480 1240 420 1240 {lab=ptat_gate}
C {lab_pin.sym} 420 1240 0 0 {name=l84 lab=ptat_gate}
N 520 1210 580 1210 {lab=VDD}
C {lab_pin.sym} 580 1210 0 1 {name=l85 lab=VDD}
N 520 1240 580 1240 {lab=VDD}
C {lab_pin.sym} 580 1240 0 1 {name=l86 lab=VDD}
T {35 PTAT fingers, share sized for flat gm R} 420 1310 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 900 1240 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
N 920 1210 980 1210 {lab=VBN}
C {lab_pin.sym} 980 1210 0 1 {name=l87 lab=VBN}
N 880 1240 820 1240 {lab=replica_base}
C {lab_pin.sym} 820 1240 0 0 {name=l88 lab=replica_base}
N 920 1270 980 1270 {lab=replica_emitter}
C {lab_pin.sym} 980 1270 0 1 {name=l89 lab=replica_emitter}
N 920 1240 980 1240 {lab=VSS}
C {lab_pin.sym} 980 1240 0 1 {name=l90 lab=VSS}
T {quad replica, puts the replica drain at EP} 820 1310 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1300 1240 0 0 {name=R3 w=1u l=3.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1300 1210 1300 1180 {lab=replica_emitter}
C {lab_pin.sym} 1300 1180 0 0 {name=l91 lab=replica_emitter}
N 1300 1270 1300 1300 {lab=replica_drain}
C {lab_pin.sym} 1300 1300 0 0 {name=l92 lab=replica_drain}
T {1k, adds VT ln(450 uA/65 uA) of density} 1220 1310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1410 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 1380 180 1380 {lab=replica_drain}
C {lab_pin.sym} 180 1380 0 1 {name=l93 lab=replica_drain}
N 80 1410 20 1410 {lab=VBN_SENSE}
C {lab_pin.sym} 20 1410 0 0 {name=l94 lab=VBN_SENSE}
N 120 1440 180 1440 {lab=VSS}
C {lab_pin.sym} 180 1440 0 1 {name=l95 lab=VSS}
N 120 1410 180 1410 {lab=VSS}
C {lab_pin.sym} 180 1410 0 1 {name=l96 lab=VSS}
T {one 2u finger, 1/20 of a gm device at 65 uA} 20 1480 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 500 1410 0 0 {name=C2 model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
N 500 1380 500 1350 {lab=VBN}
C {lab_pin.sym} 500 1350 0 0 {name=l97 lab=VBN}
N 500 1440 500 1470 {lab=VSS}
C {lab_pin.sym} 500 1470 0 0 {name=l98 lab=VSS}
T {3.2 pF, dominant pole of the replica loop} 420 1480 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1580 0 0 {name=M8A l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 1550 180 1550 {lab=VBN}
C {lab_pin.sym} 180 1550 0 1 {name=l99 lab=VBN}
N 120 1610 180 1610 {lab=vbn_pulldown_1}
C {lab_pin.sym} 180 1610 0 1 {name=l100 lab=vbn_pulldown_1}
N 80 1580 20 1580 {lab=VDD}
C {lab_pin.sym} 20 1580 0 0 {name=l101 lab=VDD}
N 120 1580 180 1580 {lab=VSS}
C {lab_pin.sym} 180 1580 0 1 {name=l102 lab=VSS}
T {pull-down, 0.45% error} 20 1650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1580 0 0 {name=M8B l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 1550 580 1550 {lab=vbn_pulldown_1}
C {lab_pin.sym} 580 1550 0 1 {name=l103 lab=vbn_pulldown_1}
N 520 1610 580 1610 {lab=vbn_pulldown_2}
C {lab_pin.sym} 580 1610 0 1 {name=l104 lab=vbn_pulldown_2}
N 480 1580 420 1580 {lab=VDD}
C {lab_pin.sym} 420 1580 0 0 {name=l105 lab=VDD}
N 520 1580 580 1580 {lab=VSS}
C {lab_pin.sym} 580 1580 0 1 {name=l106 lab=VSS}
T {chain, 2 of 4} 420 1650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1580 0 0 {name=M8C l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 1550 980 1550 {lab=vbn_pulldown_2}
C {lab_pin.sym} 980 1550 0 1 {name=l107 lab=vbn_pulldown_2}
N 920 1610 980 1610 {lab=vbn_pulldown_3}
C {lab_pin.sym} 980 1610 0 1 {name=l108 lab=vbn_pulldown_3}
N 880 1580 820 1580 {lab=VDD}
C {lab_pin.sym} 820 1580 0 0 {name=l109 lab=VDD}
N 920 1580 980 1580 {lab=VSS}
C {lab_pin.sym} 980 1580 0 1 {name=l110 lab=VSS}
T {chain, 3 of 4} 820 1650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1580 0 0 {name=M8D l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 1550 1380 1550 {lab=vbn_pulldown_3}
C {lab_pin.sym} 1380 1550 0 1 {name=l111 lab=vbn_pulldown_3}
N 1320 1610 1380 1610 {lab=VSS}
C {lab_pin.sym} 1380 1610 0 1 {name=l112 lab=VSS}
N 1280 1580 1220 1580 {lab=VDD}
C {lab_pin.sym} 1220 1580 0 0 {name=l113 lab=VDD}
N 1320 1580 1380 1580 {lab=VSS}
C {lab_pin.sym} 1380 1580 0 1 {name=l114 lab=VSS}
T {chain, 4 of 4} 1220 1650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1750 0 0 {name=M30 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 1780 180 1780 {lab=vbn_lift}
C {lab_pin.sym} 180 1780 0 1 {name=l115 lab=vbn_lift}
N 80 1750 20 1750 {lab=bias_on}
C {lab_pin.sym} 20 1750 0 0 {name=l116 lab=bias_on}
N 120 1720 180 1720 {lab=VDD}
C {lab_pin.sym} 180 1720 0 1 {name=l117 lab=VDD}
N 120 1750 180 1750 {lab=VDD}
C {lab_pin.sym} 180 1750 0 1 {name=l118 lab=VDD}
T {inverter, vbn_lift follows VDD without IBIAS} 20 1820 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1750 0 0 {name=M31 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 1720 580 1720 {lab=vbn_lift}
C {lab_pin.sym} 580 1720 0 1 {name=l119 lab=vbn_lift}
N 480 1750 420 1750 {lab=bias_on}
C {lab_pin.sym} 420 1750 0 0 {name=l120 lab=bias_on}
N 520 1780 580 1780 {lab=VSS}
C {lab_pin.sym} 580 1780 0 1 {name=l121 lab=VSS}
N 520 1750 580 1750 {lab=VSS}
C {lab_pin.sym} 580 1750 0 1 {name=l122 lab=VSS}
T {inverter, grounds C9 with IBIAS} 420 1820 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1750 0 0 {name=M32 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 1720 980 1720 {lab=VDD}
C {lab_pin.sym} 980 1720 0 1 {name=l123 lab=VDD}
N 880 1750 820 1750 {lab=vbn_lift}
C {lab_pin.sym} 820 1750 0 0 {name=l124 lab=vbn_lift}
N 920 1780 980 1780 {lab=VBN}
C {lab_pin.sym} 980 1780 0 1 {name=l125 lab=VBN}
N 920 1750 980 1750 {lab=VSS}
C {lab_pin.sym} 980 1750 0 1 {name=l126 lab=VSS}
T {holds VBN a VGS below VDD without IBIAS to drain EP} 820 1820 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1750 0 0 {name=C9 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 1300 1720 1300 1690 {lab=VBN}
C {lab_pin.sym} 1300 1690 0 0 {name=l127 lab=VBN}
N 1300 1780 1300 1810 {lab=vbn_lift}
C {lab_pin.sym} 1300 1810 0 0 {name=l128 lab=vbn_lift}
T {3.8 pF, lifts VBN on the VDD ramp, drops it as IBIAS comes} 1220 1820 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1920 0 0 {name=M27C l=2u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 1950 180 1950 {lab=replica_base}
C {lab_pin.sym} 180 1950 0 1 {name=l129 lab=replica_base}
N 80 1920 20 1920 {lab=ctat_gate}
C {lab_pin.sym} 20 1920 0 0 {name=l130 lab=ctat_gate}
N 120 1890 180 1890 {lab=VDD}
C {lab_pin.sym} 180 1890 0 1 {name=l131 lab=VDD}
N 120 1920 180 1920 {lab=VDD}
C {lab_pin.sym} 180 1920 0 1 {name=l132 lab=VDD}
T {copy of M17C} 20 1990 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1920 0 0 {name=M27P l=2u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 1950 580 1950 {lab=replica_base}
C {lab_pin.sym} 580 1950 0 1 {name=l133 lab=replica_base}
N 480 1920 420 1920 {lab=ptat_gate}
C {lab_pin.sym} 420 1920 0 0 {name=l134 lab=ptat_gate}
N 520 1890 580 1890 {lab=VDD}
C {lab_pin.sym} 580 1890 0 1 {name=l135 lab=VDD}
N 520 1920 580 1920 {lab=VDD}
C {lab_pin.sym} 580 1920 0 1 {name=l136 lab=VDD}
T {copy of M17P} 420 1990 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 900 1920 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
N 920 1890 980 1890 {lab=replica_base}
C {lab_pin.sym} 980 1890 0 1 {name=l137 lab=replica_base}
N 880 1920 820 1920 {lab=replica_base}
C {lab_pin.sym} 820 1920 0 0 {name=l138 lab=replica_base}
N 920 1950 980 1950 {lab=replica_stack_emitter}
C {lab_pin.sym} 980 1950 0 1 {name=l139 lab=replica_stack_emitter}
N 920 1920 980 1920 {lab=VSS}
C {lab_pin.sym} 980 1920 0 1 {name=l140 lab=VSS}
T {private VBQ copy, Q20 never sees the quad bases} 820 1990 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1300 1920 0 0 {name=R9 w=1u l=32.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1300 1890 1300 1860 {lab=replica_stack_emitter}
C {lab_pin.sym} 1300 1860 0 0 {name=l141 lab=replica_stack_emitter}
N 1300 1950 1300 1980 {lab=VSS}
C {lab_pin.sym} 1300 1980 0 0 {name=l142 lab=VSS}
T {as R4} 1220 1990 0 0 0.20 0.20 {}
T {SINK MIRROR, VBP AND VBL} -60 2090 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2200 0 0 {name=M9C l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 2230 180 2230 {lab=sink_gate}
C {lab_pin.sym} 180 2230 0 1 {name=l143 lab=sink_gate}
N 80 2200 20 2200 {lab=ctat_gate}
C {lab_pin.sym} 20 2200 0 0 {name=l144 lab=ctat_gate}
N 120 2170 180 2170 {lab=VDD}
C {lab_pin.sym} 180 2170 0 1 {name=l145 lab=VDD}
N 120 2200 180 2200 {lab=VDD}
C {lab_pin.sym} 180 2200 0 1 {name=l146 lab=VDD}
T {2 CTAT fingers, same mix as VBN} 20 2270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2200 0 0 {name=M9P l=2u w=72u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 2230 580 2230 {lab=sink_gate}
C {lab_pin.sym} 580 2230 0 1 {name=l147 lab=sink_gate}
N 480 2200 420 2200 {lab=ptat_gate}
C {lab_pin.sym} 420 2200 0 0 {name=l148 lab=ptat_gate}
N 520 2170 580 2170 {lab=VDD}
C {lab_pin.sym} 580 2170 0 1 {name=l149 lab=VDD}
N 520 2200 580 2200 {lab=VDD}
C {lab_pin.sym} 580 2200 0 1 {name=l150 lab=VDD}
T {18 PTAT fingers, 33 uA in all} 420 2270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2200 0 0 {name=M10 l=2u w=78u ng=39 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 2170 980 2170 {lab=sink_gate}
C {lab_pin.sym} 980 2170 0 1 {name=l151 lab=sink_gate}
N 880 2200 820 2200 {lab=sink_gate}
C {lab_pin.sym} 820 2200 0 0 {name=l152 lab=sink_gate}
N 920 2230 980 2230 {lab=VSS}
C {lab_pin.sym} 980 2230 0 1 {name=l153 lab=VSS}
N 920 2200 980 2200 {lab=VSS}
C {lab_pin.sym} 980 2200 0 1 {name=l154 lab=VSS}
T {sink master, 39 fingers of 0.85 uA} 820 2270 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2370 0 0 {name=M11 l=2u w=30u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 2340 180 2340 {lab=VBP}
C {lab_pin.sym} 180 2340 0 1 {name=l155 lab=VBP}
N 80 2370 20 2370 {lab=sink_gate}
C {lab_pin.sym} 20 2370 0 0 {name=l156 lab=sink_gate}
N 120 2400 180 2400 {lab=VSS}
C {lab_pin.sym} 180 2400 0 1 {name=l157 lab=VSS}
N 120 2370 180 2370 {lab=VSS}
C {lab_pin.sym} 180 2370 0 1 {name=l158 lab=VSS}
T {15 fingers, 12.8 uA for the VBP replica} 20 2440 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2370 0 0 {name=M13 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 2400 580 2400 {lab=VBP}
C {lab_pin.sym} 580 2400 0 1 {name=l159 lab=VBP}
N 480 2370 420 2370 {lab=VBP}
C {lab_pin.sym} 420 2370 0 0 {name=l160 lab=VBP}
N 520 2340 580 2340 {lab=VDD}
C {lab_pin.sym} 580 2340 0 1 {name=l161 lab=VDD}
N 520 2370 580 2370 {lab=VDD}
C {lab_pin.sym} 580 2370 0 1 {name=l162 lab=VDD}
T {half a boost finger (1/32 of w=320u l=2u)} 420 2440 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2370 0 0 {name=M12 l=2u w=54u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 2340 980 2340 {lab=VBL}
C {lab_pin.sym} 980 2340 0 1 {name=l163 lab=VBL}
N 880 2370 820 2370 {lab=sink_gate}
C {lab_pin.sym} 820 2370 0 0 {name=l164 lab=sink_gate}
N 920 2400 980 2400 {lab=VSS}
C {lab_pin.sym} 980 2400 0 1 {name=l165 lab=VSS}
N 920 2370 980 2370 {lab=VSS}
C {lab_pin.sym} 980 2370 0 1 {name=l166 lab=VSS}
T {27 fingers, 23 uA for the VBL replica} 820 2440 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2370 0 0 {name=M14 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 2400 1380 2400 {lab=VBL}
C {lab_pin.sym} 1380 2400 0 1 {name=l167 lab=VBL}
N 1280 2370 1220 2370 {lab=VBL}
C {lab_pin.sym} 1220 2370 0 0 {name=l168 lab=VBL}
N 1320 2340 1380 2340 {lab=VDD}
C {lab_pin.sym} 1380 2340 0 1 {name=l169 lab=VDD}
N 1320 2370 1380 2370 {lab=VDD}
C {lab_pin.sym} 1380 2370 0 1 {name=l170 lab=VDD}
T {one load finger (1/30 of w=300u l=1u)} 1220 2440 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2540 0 0 {name=M15 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 2570 180 2570 {lab=VBP}
C {lab_pin.sym} 180 2570 0 1 {name=l171 lab=VBP}
N 80 2540 20 2540 {lab=bias_on}
C {lab_pin.sym} 20 2540 0 0 {name=l172 lab=bias_on}
N 120 2510 180 2510 {lab=VDD}
C {lab_pin.sym} 180 2510 0 1 {name=l173 lab=VDD}
N 120 2540 180 2540 {lab=VDD}
C {lab_pin.sym} 180 2540 0 1 {name=l174 lab=VDD}
T {holds VBP at VDD until bias_on rises} 20 2610 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2540 0 0 {name=M28 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 2570 580 2570 {lab=bias_on}
C {lab_pin.sym} 580 2570 0 1 {name=l175 lab=bias_on}
N 480 2540 420 2540 {lab=ctat_gate}
C {lab_pin.sym} 420 2540 0 0 {name=l176 lab=ctat_gate}
N 520 2510 580 2510 {lab=VDD}
C {lab_pin.sym} 580 2510 0 1 {name=l177 lab=VDD}
N 520 2540 580 2540 {lab=VDD}
C {lab_pin.sym} 580 2540 0 1 {name=l178 lab=VDD}
T {4 CTAT fingers, bias_on near VDD with IBIAS} 420 2610 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 900 2540 0 0 {name=C8 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N 900 2510 900 2480 {lab=bias_on}
C {lab_pin.sym} 900 2480 0 0 {name=l179 lab=bias_on}
N 900 2570 900 2600 {lab=VSS}
C {lab_pin.sym} 900 2600 0 0 {name=l180 lab=VSS}
T {0.5 pF, holds bias_on low on the VDD ramp} 820 2610 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2710 0 0 {name=M29A l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 2680 180 2680 {lab=bias_on}
C {lab_pin.sym} 180 2680 0 1 {name=l181 lab=bias_on}
N 120 2740 180 2740 {lab=bias_on_pulldown_1}
C {lab_pin.sym} 180 2740 0 1 {name=l182 lab=bias_on_pulldown_1}
N 80 2710 20 2710 {lab=VDD}
C {lab_pin.sym} 20 2710 0 0 {name=l183 lab=VDD}
N 120 2710 180 2710 {lab=VSS}
C {lab_pin.sym} 180 2710 0 1 {name=l184 lab=VSS}
T {pull-down, bias_on low without IBIAS} 20 2780 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2710 0 0 {name=M29B l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 2680 580 2680 {lab=bias_on_pulldown_1}
C {lab_pin.sym} 580 2680 0 1 {name=l185 lab=bias_on_pulldown_1}
N 520 2740 580 2740 {lab=VSS}
C {lab_pin.sym} 580 2740 0 1 {name=l186 lab=VSS}
N 480 2710 420 2710 {lab=VDD}
C {lab_pin.sym} 420 2710 0 0 {name=l187 lab=VDD}
N 520 2710 580 2710 {lab=VSS}
C {lab_pin.sym} 580 2710 0 1 {name=l188 lab=VSS}
T {chain, 2 of 2} 420 2780 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2880 0 0 {name=M16A l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 2850 180 2850 {lab=VDD}
C {lab_pin.sym} 180 2850 0 1 {name=l189 lab=VDD}
N 120 2910 180 2910 {lab=vbl_pullup_1}
C {lab_pin.sym} 180 2910 0 1 {name=l190 lab=vbl_pullup_1}
N 80 2880 20 2880 {lab=VSS}
C {lab_pin.sym} 20 2880 0 0 {name=l191 lab=VSS}
N 120 2880 180 2880 {lab=VDD}
C {lab_pin.sym} 180 2880 0 1 {name=l192 lab=VDD}
T {pull-up, loads off without IBIAS, 0.4% error} 20 2950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2880 0 0 {name=M16B l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 2850 580 2850 {lab=vbl_pullup_1}
C {lab_pin.sym} 580 2850 0 1 {name=l193 lab=vbl_pullup_1}
N 520 2910 580 2910 {lab=vbl_pullup_2}
C {lab_pin.sym} 580 2910 0 1 {name=l194 lab=vbl_pullup_2}
N 480 2880 420 2880 {lab=VSS}
C {lab_pin.sym} 420 2880 0 0 {name=l195 lab=VSS}
N 520 2880 580 2880 {lab=VDD}
C {lab_pin.sym} 580 2880 0 1 {name=l196 lab=VDD}
T {chain, 2 of 4} 420 2950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2880 0 0 {name=M16C l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 2850 980 2850 {lab=vbl_pullup_2}
C {lab_pin.sym} 980 2850 0 1 {name=l197 lab=vbl_pullup_2}
N 920 2910 980 2910 {lab=vbl_pullup_3}
C {lab_pin.sym} 980 2910 0 1 {name=l198 lab=vbl_pullup_3}
N 880 2880 820 2880 {lab=VSS}
C {lab_pin.sym} 820 2880 0 0 {name=l199 lab=VSS}
N 920 2880 980 2880 {lab=VDD}
C {lab_pin.sym} 980 2880 0 1 {name=l200 lab=VDD}
T {chain, 3 of 4} 820 2950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2880 0 0 {name=M16D l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 2850 1380 2850 {lab=vbl_pullup_3}
C {lab_pin.sym} 1380 2850 0 1 {name=l201 lab=vbl_pullup_3}
N 1320 2910 1380 2910 {lab=VBL}
C {lab_pin.sym} 1380 2910 0 1 {name=l202 lab=VBL}
N 1280 2880 1220 2880 {lab=VSS}
C {lab_pin.sym} 1220 2880 0 0 {name=l203 lab=VSS}
N 1320 2880 1380 2880 {lab=VDD}
C {lab_pin.sym} 1380 2880 0 1 {name=l204 lab=VDD}
T {chain, 4 of 4} 1220 2950 0 0 0.20 0.20 {}
T {VBQ REGULATOR} -60 3050 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3160 0 0 {name=M17C l=2u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 3190 180 3190 {lab=stack_collector}
C {lab_pin.sym} 180 3190 0 1 {name=l205 lab=stack_collector}
N 80 3160 20 3160 {lab=ctat_gate}
C {lab_pin.sym} 20 3160 0 0 {name=l206 lab=ctat_gate}
N 120 3130 180 3130 {lab=VDD}
C {lab_pin.sym} 180 3130 0 1 {name=l207 lab=VDD}
N 120 3160 180 3160 {lab=VDD}
C {lab_pin.sym} 180 3160 0 1 {name=l208 lab=VDD}
T {12 CTAT fingers, equal mix keeps EP flat} 20 3230 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3160 0 0 {name=M17P l=2u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 3190 580 3190 {lab=stack_collector}
C {lab_pin.sym} 580 3190 0 1 {name=l209 lab=stack_collector}
N 480 3160 420 3160 {lab=ptat_gate}
C {lab_pin.sym} 420 3160 0 0 {name=l210 lab=ptat_gate}
N 520 3130 580 3130 {lab=VDD}
C {lab_pin.sym} 580 3130 0 1 {name=l211 lab=VDD}
N 520 3160 580 3160 {lab=VDD}
C {lab_pin.sym} 580 3160 0 1 {name=l212 lab=VDD}
T {12 PTAT fingers, 40 uA in all} 420 3230 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 900 3160 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
N 920 3130 980 3130 {lab=stack_collector}
C {lab_pin.sym} 980 3130 0 1 {name=l213 lab=stack_collector}
N 880 3160 820 3160 {lab=VBQ_SENSE}
C {lab_pin.sym} 820 3160 0 0 {name=l214 lab=VBQ_SENSE}
N 920 3190 980 3190 {lab=stack_emitter}
C {lab_pin.sym} 980 3190 0 1 {name=l215 lab=stack_emitter}
N 920 3160 980 3160 {lab=VSS}
C {lab_pin.sym} 980 3160 0 1 {name=l216 lab=VSS}
T {quad VBE at 40 uA, the loop sets its Ic} 820 3230 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1300 3160 0 0 {name=R4 w=1u l=32.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1300 3130 1300 3100 {lab=stack_emitter}
C {lab_pin.sym} 1300 3100 0 0 {name=l217 lab=stack_emitter}
N 1300 3190 1300 3220 {lab=VSS}
C {lab_pin.sym} 1300 3220 0 0 {name=l218 lab=VSS}
T {8.3k, EP of 0.25 V plus VT ln(450 uA/40 uA)} 1220 3230 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3330 0 0 {name=M22 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 3300 180 3300 {lab=VDD}
C {lab_pin.sym} 180 3300 0 1 {name=l219 lab=VDD}
N 80 3330 20 3330 {lab=stack_collector}
C {lab_pin.sym} 20 3330 0 0 {name=l220 lab=stack_collector}
N 120 3360 180 3360 {lab=shunt_gate}
C {lab_pin.sym} 180 3360 0 1 {name=l221 lab=shunt_gate}
N 120 3330 180 3330 {lab=VSS}
C {lab_pin.sym} 180 3330 0 1 {name=l222 lab=VSS}
T {level shift, keeps Q21 out of saturation} 20 3400 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3330 0 0 {name=M23 l=2u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 3300 580 3300 {lab=shunt_gate}
C {lab_pin.sym} 580 3300 0 1 {name=l223 lab=shunt_gate}
N 480 3330 420 3330 {lab=sink_gate}
C {lab_pin.sym} 420 3330 0 0 {name=l224 lab=sink_gate}
N 520 3360 580 3360 {lab=VSS}
C {lab_pin.sym} 580 3360 0 1 {name=l225 lab=VSS}
N 520 3330 580 3330 {lab=VSS}
C {lab_pin.sym} 580 3330 0 1 {name=l226 lab=VSS}
T {8 sink fingers, 6.8 uA for M22} 420 3400 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 900 3330 0 0 {name=C6 model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
N 900 3300 900 3270 {lab=stack_collector}
C {lab_pin.sym} 900 3270 0 0 {name=l227 lab=stack_collector}
N 900 3360 900 3390 {lab=VSS}
C {lab_pin.sym} 900 3390 0 0 {name=l228 lab=VSS}
T {3.2 pF, dominant pole of the VBQ loop} 820 3400 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1300 3330 0 0 {name=C7 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 1300 3300 1300 3270 {lab=shunt_gate}
C {lab_pin.sym} 1300 3270 0 0 {name=l229 lab=shunt_gate}
N 1300 3360 1300 3390 {lab=VSS}
C {lab_pin.sym} 1300 3390 0 0 {name=l230 lab=VSS}
T {1 pF, holds shunt_gate down at start-up} 1220 3400 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3500 0 0 {name=M25 l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 3530 180 3530 {lab=VBQ}
C {lab_pin.sym} 180 3530 0 1 {name=l231 lab=VBQ}
N 80 3500 20 3500 {lab=ctat_gate}
C {lab_pin.sym} 20 3500 0 0 {name=l232 lab=ctat_gate}
N 120 3470 180 3470 {lab=VDD}
C {lab_pin.sym} 180 3470 0 1 {name=l233 lab=VDD}
N 120 3500 180 3500 {lab=VDD}
C {lab_pin.sym} 180 3500 0 1 {name=l234 lab=VDD}
T {55 uA for 40 uA of bases, short l spares ctat_gate} 20 3570 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3500 0 0 {name=M24 l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 3530 580 3530 {lab=VSS}
C {lab_pin.sym} 580 3530 0 1 {name=l235 lab=VSS}
N 480 3500 420 3500 {lab=shunt_gate}
C {lab_pin.sym} 420 3500 0 0 {name=l236 lab=shunt_gate}
N 520 3470 580 3470 {lab=VBQ}
C {lab_pin.sym} 580 3470 0 1 {name=l237 lab=VBQ}
N 520 3500 580 3500 {lab=VBQ}
C {lab_pin.sym} 580 3500 0 1 {name=l238 lab=VBQ}
T {shunt, takes what the bases leave of M25} 420 3570 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 900 3500 0 0 {name=C3 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
N 900 3470 900 3440 {lab=VBQ}
C {lab_pin.sym} 900 3440 0 0 {name=l239 lab=VBQ}
N 900 3530 900 3560 {lab=VSS}
C {lab_pin.sym} 900 3560 0 0 {name=l240 lab=VSS}
T {2 pF, LO ripple from the bases} 820 3570 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 3500 0 0 {name=M26 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 3470 1380 3470 {lab=VBQ}
C {lab_pin.sym} 1380 3470 0 1 {name=l241 lab=VBQ}
N 1280 3500 1220 3500 {lab=vbn_lift}
C {lab_pin.sym} 1220 3500 0 0 {name=l242 lab=vbn_lift}
N 1320 3530 1380 3530 {lab=VSS}
C {lab_pin.sym} 1380 3530 0 1 {name=l243 lab=VSS}
N 1320 3500 1380 3500 {lab=VSS}
C {lab_pin.sym} 1380 3500 0 1 {name=l244 lab=VSS}
T {holds the quad off until bias_on releases VBN} 1220 3570 0 0 0.20 0.20 {}
T {VBCM} -60 3670 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3780 0 0 {name=M18C l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 3810 180 3810 {lab=VBCM}
C {lab_pin.sym} 180 3810 0 1 {name=l245 lab=VBCM}
N 80 3780 20 3780 {lab=ctat_gate}
C {lab_pin.sym} 20 3780 0 0 {name=l246 lab=ctat_gate}
N 120 3750 180 3750 {lab=VDD}
C {lab_pin.sym} 180 3750 0 1 {name=l247 lab=VDD}
N 120 3780 180 3780 {lab=VDD}
C {lab_pin.sym} 180 3780 0 1 {name=l248 lab=VDD}
T {1 CTAT finger} 20 3850 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3780 0 0 {name=M18P l=2u w=44u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 3810 580 3810 {lab=VBCM}
C {lab_pin.sym} 580 3810 0 1 {name=l249 lab=VBCM}
N 480 3780 420 3780 {lab=ptat_gate}
C {lab_pin.sym} 420 3780 0 0 {name=l250 lab=ptat_gate}
N 520 3750 580 3750 {lab=VDD}
C {lab_pin.sym} 580 3750 0 1 {name=l251 lab=VDD}
N 520 3780 580 3780 {lab=VDD}
C {lab_pin.sym} 580 3780 0 1 {name=l252 lab=VDD}
T {11 PTAT fingers, 20 uA in all} 420 3850 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3780 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 3750 980 3750 {lab=VBCM}
C {lab_pin.sym} 980 3750 0 1 {name=l253 lab=VBCM}
N 880 3780 820 3780 {lab=VBCM}
C {lab_pin.sym} 820 3780 0 0 {name=l254 lab=VBCM}
N 920 3810 980 3810 {lab=VSS}
C {lab_pin.sym} 980 3810 0 1 {name=l255 lab=VSS}
N 920 3780 980 3780 {lab=VSS}
C {lab_pin.sym} 980 3780 0 1 {name=l256 lab=VSS}
T {one CMFB tail device as a diode, tail gets 10x} 820 3850 0 0 0.20 0.20 {}
T {VCMREF AND VWELL} -60 3950 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 4060 0 0 {name=M20C l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 4090 180 4090 {lab=VCMREF}
C {lab_pin.sym} 180 4090 0 1 {name=l257 lab=VCMREF}
N 80 4060 20 4060 {lab=ctat_gate}
C {lab_pin.sym} 20 4060 0 0 {name=l258 lab=ctat_gate}
N 120 4030 180 4030 {lab=VDD}
C {lab_pin.sym} 180 4030 0 1 {name=l259 lab=VDD}
N 120 4060 180 4060 {lab=VDD}
C {lab_pin.sym} 180 4060 0 1 {name=l260 lab=VDD}
T {3/4 finger of CTAT} 20 4130 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 4060 0 0 {name=M20P l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 4090 580 4090 {lab=VCMREF}
C {lab_pin.sym} 580 4090 0 1 {name=l261 lab=VCMREF}
N 480 4060 420 4060 {lab=ptat_gate}
C {lab_pin.sym} 420 4060 0 0 {name=l262 lab=ptat_gate}
N 520 4030 580 4030 {lab=VDD}
C {lab_pin.sym} 580 4030 0 1 {name=l263 lab=VDD}
N 520 4060 580 4060 {lab=VDD}
C {lab_pin.sym} 580 4060 0 1 {name=l264 lab=VDD}
T {1/2 finger of PTAT, 3:2 gives a flat offset} 420 4130 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 900 4060 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 900 4030 900 4000 {lab=VCMREF}
C {lab_pin.sym} 900 4000 0 0 {name=l265 lab=VCMREF}
N 900 4090 900 4120 {lab=VSS}
C {lab_pin.sym} 900 4120 0 0 {name=l266 lab=VSS}
T {1 pF, reference decoupling} 820 4130 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 100 4230 0 0 {name=R5 w=0.5u l=104.1u model=rppd body=VSS spiceprefix=X b=3 m=1}
N 100 4200 100 4170 {lab=VDD}
C {lab_pin.sym} 100 4170 0 0 {name=l267 lab=VDD}
N 100 4260 100 4290 {lab=VCMREF}
C {lab_pin.sym} 100 4290 0 0 {name=l268 lab=VCMREF}
T {215k, half of VDD} 20 4300 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1300 4230 0 0 {name=R6 w=0.5u l=104.1u model=rppd body=VSS spiceprefix=X b=3 m=1}
N 1300 4200 1300 4170 {lab=VCMREF}
C {lab_pin.sym} 1300 4170 0 0 {name=l269 lab=VCMREF}
N 1300 4260 1300 4290 {lab=VSS}
C {lab_pin.sym} 1300 4290 0 0 {name=l270 lab=VSS}
T {215k, 2.1 uA offset current adds 0.225 V} 1220 4300 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 4400 0 0 {name=M21C l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 4430 180 4430 {lab=VWELL}
C {lab_pin.sym} 180 4430 0 1 {name=l271 lab=VWELL}
N 80 4400 20 4400 {lab=ctat_gate}
C {lab_pin.sym} 20 4400 0 0 {name=l272 lab=ctat_gate}
N 120 4370 180 4370 {lab=VDD}
C {lab_pin.sym} 180 4370 0 1 {name=l273 lab=VDD}
N 120 4400 180 4400 {lab=VDD}
C {lab_pin.sym} 180 4400 0 1 {name=l274 lab=VDD}
T {3/4 finger of CTAT} 20 4470 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 4400 0 0 {name=M21P l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 4430 580 4430 {lab=VWELL}
C {lab_pin.sym} 580 4430 0 1 {name=l275 lab=VWELL}
N 480 4400 420 4400 {lab=ptat_gate}
C {lab_pin.sym} 420 4400 0 0 {name=l276 lab=ptat_gate}
N 520 4370 580 4370 {lab=VDD}
C {lab_pin.sym} 580 4370 0 1 {name=l277 lab=VDD}
N 520 4400 580 4400 {lab=VDD}
C {lab_pin.sym} 580 4400 0 1 {name=l278 lab=VDD}
T {1/2 finger of PTAT, 3:2 gives a flat offset} 420 4470 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 900 4400 0 0 {name=C5 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 900 4370 900 4340 {lab=VWELL}
C {lab_pin.sym} 900 4340 0 0 {name=l279 lab=VWELL}
N 900 4430 900 4460 {lab=VSS}
C {lab_pin.sym} 900 4460 0 0 {name=l280 lab=VSS}
T {1 pF, reference decoupling} 820 4470 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 100 4570 0 0 {name=R7 w=0.5u l=104.1u model=rppd body=VSS spiceprefix=X b=3 m=1}
N 100 4540 100 4510 {lab=VDD}
C {lab_pin.sym} 100 4510 0 0 {name=l281 lab=VDD}
N 100 4600 100 4630 {lab=VWELL}
C {lab_pin.sym} 100 4630 0 0 {name=l282 lab=VWELL}
T {215k, half of VDD} 20 4640 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1300 4570 0 0 {name=R8 w=0.5u l=104.1u model=rppd body=VSS spiceprefix=X b=3 m=1}
N 1300 4540 1300 4510 {lab=VWELL}
C {lab_pin.sym} 1300 4510 0 0 {name=l283 lab=VWELL}
N 1300 4600 1300 4630 {lab=VSS}
C {lab_pin.sym} 1300 4630 0 0 {name=l284 lab=VSS}
T {215k, 2.1 uA offset current adds 0.225 V} 1220 4640 0 0 0.20 0.20 {}
