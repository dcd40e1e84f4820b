v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=IN}
C {iopin.sym} -300 20 0 0 {name=p1 lab=VBCAS}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VTOP}
C {iopin.sym} -300 60 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 80 0 0 {name=p4 lab=VCC}
C {iopin.sym} -300 100 0 0 {name=p5 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=C1}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=GND}
T {Nx=4 spreads self-heating, keeps group delay flat} 90 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 380 -30 0 1 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 340 0 0 0 {name=l11 sig_type=std_logic lab=VBCAS}
C {lab_pin.sym} 380 30 0 1 {name=l12 sig_type=std_logic lab=C1}
C {lab_pin.sym} 380 0 0 1 {name=l13 sig_type=std_logic lab=GND}
T {cascode holds Q1 at 0.4 V Vce, less thermal signal} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=Rl w=4u l=4.4u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l14 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 30 0 1 {name=l15 sig_type=std_logic lab=OUT}
T {RL 303 Ohm: 2 mA at tt, over 1 mA cold-low} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l16 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1060 0 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1100 30 0 1 {name=l18 sig_type=std_logic lab=F}
C {lab_pin.sym} 1100 0 0 1 {name=l19 sig_type=std_logic lab=GND}
T {Nx=1 keeps the load on N light} 1170 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 170 0 1 {name=l20 sig_type=std_logic lab=C4}
C {lab_pin.sym} -20 200 0 0 {name=l21 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 20 230 0 1 {name=l22 sig_type=std_logic lab=C3}
C {lab_pin.sym} 20 200 0 1 {name=l23 sig_type=std_logic lab=GND}
T {cascode from VTOP holds Q3 under 1.5 V, Nx=4 for its lower Vbe while VTOP lags the supply ramp} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=Rc4 w=4u l=2.0u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 170 0 1 {name=l24 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 360 230 0 1 {name=l25 sig_type=std_logic lab=C4}
T {147 Ohm: takes 0.3 V off Q4 hot-high} 450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=Rfe w=2u l=3.0u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 1 {name=l26 sig_type=std_logic lab=F}
C {lab_pin.sym} 720 230 0 1 {name=l27 sig_type=std_logic lab=GND}
T {424 Ohm: 2 mA follower returns the peak input} 810 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 200 0 0 {name=Rf w=1u l=5.6u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 170 0 1 {name=l28 sig_type=std_logic lab=F}
C {lab_pin.sym} 1080 230 0 1 {name=l29 sig_type=std_logic lab=IN}
T {Rf 1.5 kOhm: 61 dBOhm at N} 1170 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cf model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l30 sig_type=std_logic lab=F}
C {lab_pin.sym} 0 430 0 1 {name=l31 sig_type=std_logic lab=IN}
T {3.6 fF: damps pair 2 to Q near 0.6} 90 440 0 0 0.2 0.2 {}
