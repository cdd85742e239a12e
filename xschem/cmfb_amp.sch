v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=VCMREF}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=VBCM}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VCMFB}
C {sg13g2_pr/rppd.sym} 0 -450 0 0 {name=R1 w=0.5e-6 l=76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -480 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 -420 0 0 {name=l2 lab=sense}
T {39 kOhm, 2% of the load of the fixed gain pair} -60 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -450 0 0 {name=R2 w=0.5e-6 l=76e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -480 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 400 -420 0 0 {name=l4 lab=sense}
T {39 kOhm, matches R1} 340 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -450 0 0 {name=C1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -480 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 800 -420 0 0 {name=l6 lab=sense}
T {0.34 pF across R1 cancels the pole of R1 with the M1 gate} 740 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -450 0 0 {name=C2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -480 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 1200 -420 0 0 {name=l8 lab=sense}
T {matches C1} 1140 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -450 0 0 {name=C3 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -480 0 0 {name=l73 lab=VCMFB}
C {lab_pin.sym} 1600 -420 0 0 {name=l74 lab=OUTP}
T {0.25 pF from the load gates to OUTP moves the VCMFB pole out,
for margin with fast devices at 1.57 V and -20 C} 1540 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -450 0 0 {name=C4 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -480 0 0 {name=l75 lab=VCMFB}
C {lab_pin.sym} 2000 -420 0 0 {name=l76 lab=OUTN}
T {matches C3} 1940 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=M14 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l9 lab=VCMFB}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=VCMFB}
C {lab_pin.sym} 20 -180 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -150 0 0 {name=l12 lab=VDD}
T {1:3.75 to each controlled load in equal 10 um fingers} -60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=M15 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 0 {name=l13 lab=balance}
C {lab_pin.sym} 380 -150 0 0 {name=l14 lab=balance}
C {lab_pin.sym} 420 -180 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 420 -150 0 0 {name=l16 lab=VDD}
T {matches M14, so both pair drains sit alike} 340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=M16 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -120 0 0 {name=l17 lab=VCMFB}
C {lab_pin.sym} 780 -150 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 820 -180 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -150 0 0 {name=l20 lab=VDD}
T {0.35 uA, 0.4% of M14, holds VCMFB at VDD without bias} 740 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M1 l=0.5u w=120u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l21 lab=balance}
C {lab_pin.sym} -20 150 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 20 180 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 20 150 0 0 {name=l24 lab=VSS}
T {near weak inversion, so the tail keeps 0.14 V at slow_cold} -60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=M2 l=0.5u w=120u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l25 lab=VCMFB}
C {lab_pin.sym} 380 150 0 0 {name=l26 lab=VCMREF}
C {lab_pin.sym} 420 180 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 420 150 0 0 {name=l28 lab=VSS}
T {matches M1} 340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l29 lab=VCMFB}
C {lab_pin.sym} 780 150 0 0 {name=l30 lab=VBCM}
C {lab_pin.sym} 820 180 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 150 0 0 {name=l32 lab=VSS}
T {20 uA more in M14 raises the VCMFB pole} 740 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=VBCM}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {tail, ten copies of the VBCM device, 0.2 mA at full VDS} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 400 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 230 400 0 0 {name=l38 lab=VBCM}
C {lab_pin.sym} 270 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 270 400 0 0 {name=l40 lab=VSS}
T {as M3} 190 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 480 400 0 0 {name=l42 lab=VBCM}
C {lab_pin.sym} 520 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=l44 lab=VSS}
T {as M3} 440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 400 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 730 400 0 0 {name=l46 lab=VBCM}
C {lab_pin.sym} 770 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 770 400 0 0 {name=l48 lab=VSS}
T {as M3} 690 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 980 400 0 0 {name=l50 lab=VBCM}
C {lab_pin.sym} 1020 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l52 lab=VSS}
T {as M3} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 400 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 1230 400 0 0 {name=l54 lab=VBCM}
C {lab_pin.sym} 1270 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1270 400 0 0 {name=l56 lab=VSS}
T {as M3} 1190 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 1480 400 0 0 {name=l58 lab=VBCM}
C {lab_pin.sym} 1520 430 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l60 lab=VSS}
T {as M3} 1440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 400 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 370 0 0 {name=l61 lab=tail}
C {lab_pin.sym} 1730 400 0 0 {name=l62 lab=VBCM}
C {lab_pin.sym} 1770 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1770 400 0 0 {name=l64 lab=VSS}
T {as M3} 1690 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 1980 400 0 0 {name=l66 lab=VBCM}
C {lab_pin.sym} 2020 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l68 lab=VSS}
T {as M3} 1940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 400 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 370 0 0 {name=l69 lab=tail}
C {lab_pin.sym} 2230 400 0 0 {name=l70 lab=VBCM}
C {lab_pin.sym} 2270 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2270 400 0 0 {name=l72 lab=VSS}
T {as M3} 2190 450 0 0 0.2 0.2 {}
