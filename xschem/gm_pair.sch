v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=GP}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=GN}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=EP}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=EN}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VSS}
T {PSEUDO-DIFFERENTIAL TRANSCONDUCTOR} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=GP}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=EP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=GN}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {11 mS at 1.3 mA with 0.25 V on the drain;
minimum length for gm per current, 2 um fingers
so the pair interdigitates} -40 60 0 0 0.2 0.2 {}
