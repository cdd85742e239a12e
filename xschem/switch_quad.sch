v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=LOBP}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=LOBN}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=EP}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=EN}
C {iopin.sym} -300 -60 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 -40 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=VSS}
T {SWITCHING QUAD} -300 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=LOBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=EP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=LOBP}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=EP}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=LOBP}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=EP}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=LOBP}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=EP}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=LOBN}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=EP}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=LOBN}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=EP}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=LOBN}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=EP}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=LOBN}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=EP}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=LOBP}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=EN}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=LOBP}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=EN}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=LOBP}
C {lab_pin.sym} 2020 30 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 2020 0 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=Q3D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -30 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 2180 0 0 0 {name=l46 lab=LOBP}
C {lab_pin.sym} 2220 30 0 0 {name=l47 lab=EN}
C {lab_pin.sym} 2220 0 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Q4A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 2380 0 0 0 {name=l50 lab=LOBN}
C {lab_pin.sym} 2420 30 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 2420 0 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -30 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 2580 0 0 0 {name=l54 lab=LOBN}
C {lab_pin.sym} 2620 30 0 0 {name=l55 lab=EN}
C {lab_pin.sym} 2620 0 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=Q4C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -30 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 2780 0 0 0 {name=l58 lab=LOBN}
C {lab_pin.sym} 2820 30 0 0 {name=l59 lab=EN}
C {lab_pin.sym} 2820 0 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Q4D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 2980 0 0 0 {name=l62 lab=LOBN}
C {lab_pin.sym} 3020 30 0 0 {name=l63 lab=EN}
C {lab_pin.sym} 3020 0 0 0 {name=l64 lab=VSS}
T {four unit devices a position, one emitter each: the kit draws each
instance's area on its own, so parallel units average the quad offset that sets IIP2} -40 60 0 0 0.2 0.2 {}
