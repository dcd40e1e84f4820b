v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Degenerated pair with one sink under each emitter and cascoded loads, both collectors brought out} -200 -720 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VR}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VTAIL}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=VTOP}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=DP}
C {iopin.sym} -400 -465 0 0 {name=p5b lab=DM}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=VCC}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
T {Nx=8: under a third of the Nx=2 thermal resistance, so less self-heating in the band} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=C1}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=p10 lab=E1}
C {lab_pin.sym} 20 0 0 1 {name=p11 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
T {Nx=8: matches Q1, its dissipation moves most with the signal} 460 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=p12 lab=C2}
C {lab_pin.sym} 380 0 0 0 {name=p13 lab=VR}
C {lab_pin.sym} 420 30 0 1 {name=p14 lab=E2}
C {lab_pin.sym} 420 0 0 1 {name=p15 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2: sink, 2 mA at 27 C, kept small for flat response} 60 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=p16 lab=E1}
C {lab_pin.sym} -20 300 0 0 {name=p17 lab=VTAIL}
C {lab_pin.sym} 20 330 0 1 {name=p18 lab=S1}
C {lab_pin.sym} 20 300 0 1 {name=p19 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2: matches Q3} 460 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 1 {name=p20 lab=E2}
C {lab_pin.sym} 380 300 0 0 {name=p21 lab=VTAIL}
C {lab_pin.sym} 420 330 0 1 {name=p22 lab=S2}
C {lab_pin.sym} 420 300 0 1 {name=p23 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
T {Nx=4: lower Vbe gives back the Vce that Q1's lower Vbe takes} 60 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 1 {name=p24 lab=DP}
C {lab_pin.sym} -20 -300 0 0 {name=p25 lab=VTOP}
C {lab_pin.sym} 20 -270 0 1 {name=p26 lab=C1}
C {lab_pin.sym} 20 -300 0 1 {name=p27 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
T {Nx=4: matches Q5} 460 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 1 {name=p28 lab=DM}
C {lab_pin.sym} 380 -300 0 0 {name=p29 lab=VTOP}
C {lab_pin.sym} 420 -270 0 1 {name=p30 lab=C2}
C {lab_pin.sym} 420 -300 0 1 {name=p31 lab=GND}
C {sg13g2_pr/rppd.sym} 200 150 0 0 {name=RDEG w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {10 Ohm: DC gain about 5 from N - VR at hbt_slow_hot; the stages after it limit anyway} 230 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 120 0 0 {name=p36 lab=E1}
C {lab_pin.sym} 200 180 0 0 {name=p37 lab=E2}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RS1 w=10e-6 l=3.2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {90 Ohm: 2 mA at tt from VTAIL, the flat reference level} 30 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 470 0 0 {name=p38 lab=S1}
C {lab_pin.sym} 0 530 0 0 {name=p39 lab=GND}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=RS2 w=10e-6 l=3.2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {matches RS1} 430 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 470 0 0 {name=p40 lab=S2}
C {lab_pin.sym} 400 530 0 0 {name=p41 lab=GND}
C {sg13g2_pr/rppd.sym} 0 -550 0 0 {name=RC1 w=10e-6 l=5.12e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {140 Ohm: 0.28 V drop at 2 mA, w for 0.3 mA/um} 30 -510 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -580 0 0 {name=p42 lab=VCC}
C {lab_pin.sym} 0 -520 0 0 {name=p43 lab=DP}
C {sg13g2_pr/rppd.sym} 400 -550 0 0 {name=RC2 w=10e-6 l=5.12e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {matches RC1} 430 -510 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -580 0 0 {name=p44 lab=VCC}
C {lab_pin.sym} 400 -520 0 0 {name=p45 lab=DM}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=Qcl1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 1 {name=l101 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 1000 0 0 {name=l102 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 1030 0 1 {name=l103 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 1000 0 1 {name=l104 sig_type=std_logic lab=GND}
T {clamps DP one Vbe under VCC at power-up; off in use, where the loop holds DP near DM} 90 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 1000 0 0 {name=Qcl2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 970 0 1 {name=l105 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 340 1000 0 0 {name=l106 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 380 1030 0 1 {name=l107 sig_type=std_logic lab=DM}
C {lab_pin.sym} 380 1000 0 1 {name=l108 sig_type=std_logic lab=GND}
T {the same clamp on DM} 450 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 150 0 0 {name=CDEG model=cap_cmim w=32.7u l=32.7u m=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l109 sig_type=std_logic lab=E1}
C {lab_pin.sym} 600 180 0 1 {name=l110 sig_type=std_logic lab=E2}
T {1.6 pF: a zero near 10 GHz with RDEG that makes up the loads' and stages' poles, 6.4 GHz at ss_hot with 0.6 nH against 5.8 without} 630 190 0 0 0.2 0.2 {}
