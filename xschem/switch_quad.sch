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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=LOBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=EP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=LOBN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=EP}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=OUTN}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=LOBP}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=LOBN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {smallest device, one emitter each, so the
quad adds the least capacitance to the emitter nodes} -40 60 0 0 0.2 0.2 {}
