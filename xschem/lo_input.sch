v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=LOP}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=LON}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=LOBP}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=LOBN}
C {iopin.sym} -300 -60 0 0 {name=p5 lab=VBQ}
C {iopin.sym} -300 -40 0 0 {name=p6 lab=VSS}
T {LO INPUT} -300 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=LOBP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=LOP}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=LOBN}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=LON}
T {bottom plate on the driven side;
about 0.6 pF: passes the full LO swing
to the bases through the 40 ps edges} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R1 w=0.5e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=VBQ}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=LOBP}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R2 w=0.5e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l7 lab=VBQ}
C {lab_pin.sym} 700 30 0 0 {name=l8 lab=LOBN}
T {about 4 kOhm base feed: a few mV of drop
at the base current, and high against the
50 Ohm LO source} 460 60 0 0 0.2 0.2 {}
