v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=VSS}
T {OUTPUT CAPACITORS} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=VSS}
T {about 2.9 pF each to VSS: first baseband pole at 40 MHz at tt and 34.5 MHz at slow_cold,
where rppd and cap_cmim are both high, and a low common-mode impedance for the IM2 current} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M1 l=25u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 520 -30 0 0 {name=l6 lab=OUTP}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M2 l=25u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 720 -30 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 720 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l12 lab=VSS}
T {0.36 to 0.50 uA pull-down each at 1 V, so the
outputs stay low while the loads are off without bias} 460 60 0 0 0.2 0.2 {}
