v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=ATT1_N}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=ATT2_N}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=ATT3_N}
C {iopin.sym} -300 -80 0 0 {name=p6 lab=VWELL}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=VSS}
T {GAIN NETWORK} -300 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=5.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=lR1a lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=lR1b lab=MID}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=2e-6 l=5.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=lR2a lab=MID}
C {lab_pin.sym} 0 130 0 0 {name=lR2b lab=OUTN}
T {fixed pair, sets the maximum gain
with the loads, CMFB sense and filter;
1.31 kOhm in all for about 13 dB at tt,
which leaves swing for the output window} -60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R3 w=2e-6 l=8.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=lR3a lab=OUTP}
C {lab_pin.sym} 300 30 0 0 {name=lR3b lab=STEP1P}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 100 0 0 {name=M1 l=0.45u w=440u ng=44 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 100 0 0 {name=lM1g lab=ATT1_N}
C {lab_pin.sym} 300 70 0 0 {name=lM1s lab=STEP1P}
C {lab_pin.sym} 300 130 0 0 {name=lM1d lab=STEP1N}
C {lab_pin.sym} 300 100 0 0 {name=lM1b lab=VWELL}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R4 w=2e-6 l=8.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=lR4a lab=STEP1N}
C {lab_pin.sym} 300 230 0 0 {name=lR4b lab=OUTN}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R5 w=2e-6 l=5.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=lR5a lab=OUTP}
C {lab_pin.sym} 600 30 0 0 {name=lR5b lab=STEP2P}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 100 0 0 {name=M2 l=0.45u w=680u ng=68 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 100 0 0 {name=lM2g lab=ATT2_N}
C {lab_pin.sym} 600 70 0 0 {name=lM2s lab=STEP2P}
C {lab_pin.sym} 600 130 0 0 {name=lM2d lab=STEP2N}
C {lab_pin.sym} 600 100 0 0 {name=lM2b lab=VWELL}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R6 w=2e-6 l=5.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=lR6a lab=STEP2N}
C {lab_pin.sym} 600 230 0 0 {name=lR6b lab=OUTN}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R7 w=2e-6 l=3.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=lR7a lab=OUTP}
C {lab_pin.sym} 900 30 0 0 {name=lR7b lab=STEP3P}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 100 0 0 {name=M3 l=0.45u w=1080u ng=108 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 100 0 0 {name=lM3g lab=ATT3_N}
C {lab_pin.sym} 900 70 0 0 {name=lM3s lab=STEP3P}
C {lab_pin.sym} 900 130 0 0 {name=lM3d lab=STEP3N}
C {lab_pin.sym} 900 100 0 0 {name=lM3b lab=VWELL}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R8 w=2e-6 l=3.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=lR8a lab=STEP3N}
C {lab_pin.sym} 900 230 0 0 {name=lR8b lab=OUTN}
T {each switched pair takes one more 4 dB step,
lengths refitted with the fixed pair from the
measured steps to equal steps near 3.9 dB;
2 um wide rppd for matching} 260 260 0 0 0.2 0.2 {}
T {R7 and R8 no shorter than 3.2 um: at 3.0 um the
drawn STEP3P strap leaves an M3 notch (M3.b)} 860 260 0 0 0.2 0.2 {}
T {switches sit at the differential virtual ground,
n-well on VWELL to avoid body effect, sized for
an on-resistance under 5% of the branch at slow_cold} 260 320 0 0 0.2 0.2 {}
