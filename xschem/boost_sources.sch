v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=VBP}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=EP}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=EN}
T {BOOST SOURCES} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=EP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=2u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {0.4 mA each, 30% of the gm current;
long channel keeps gm near 1.3 mS, so the
source adds little noise; drain sees the full rail} -40 60 0 0 0.2 0.2 {}
