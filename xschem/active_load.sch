v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=VBL}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=VCMFB}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=OUTN}
T {ACTIVE LOAD} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VBL}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=OUTP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=1u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=VBL}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {fixed part, about 0.72 mA each: with the controlled
part it carries the quad current with the LO running,
at the same current density as the fixed part when
VCMFB sits where the CMFB amplifier is balanced;
saturated with 0.3 V across it, 1 um long for a low
flicker corner} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M3 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=VCMFB}
C {lab_pin.sym} 520 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M4 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l13 lab=VCMFB}
C {lab_pin.sym} 720 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 720 0 0 0 {name=l16 lab=VDD}
T {controlled part, the rest of the quad current;
about a third of the load, so VCMFB keeps range
when a mismatch seed raises the gm current; wider
costs CMFB phase margin (200u gave 52 deg at tt);
only this gate capacitance loads the CMFB output} 460 60 0 0 0.2 0.2 {}
