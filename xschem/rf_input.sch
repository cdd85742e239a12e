v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=RFP}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=RFN}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=GP}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=GN}
C {iopin.sym} -300 -60 0 0 {name=p5 lab=VBN}
C {iopin.sym} -300 -40 0 0 {name=p6 lab=VSS}
T {RF INPUT} -300 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=GP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=RFP}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=GN}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=RFN}
T {bottom plate on the driven side;
about 2 pF, large against the gate
capacitance of the gm device at 2.14 GHz} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=GP}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 700 30 0 0 {name=l8 lab=GN}
T {10 kOhm gate feed: its noise is shunted
by the source at RF, and the high-pass
corner with the coupling sits near 8 MHz} 460 60 0 0 0.2 0.2 {}
