v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emitter-coupled limiting stage with resistor loads and one degenerated tail sink} -200 -720 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=INM}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VSINK}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=OUTM}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=VCC}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
T {Nx=3: Nx=4 gains about 1.2 dB a stage at hbt_slow_hot but falls from 35 to 28 GHz at ss_hot in the chain and loads the driver more} 60 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=OUTM}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=p10 lab=E}
C {lab_pin.sym} 20 0 0 1 {name=p11 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
T {Nx=3: matches Q1; its collector is OUTP, so the stage does not invert} 460 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=p12 lab=OUTP}
C {lab_pin.sym} 380 0 0 0 {name=p13 lab=INM}
C {lab_pin.sym} 420 30 0 1 {name=p14 lab=E}
C {lab_pin.sym} 420 0 0 1 {name=p15 lab=GND}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RL1 w=14e-6 l=3.12e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {63 Ohm: gain 2.6 at tt and 0.33 V limited swing at ss_hot; w for under 0.6 mA/um with the whole tail on one side} 30 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -330 0 0 {name=p16 lab=VCC}
C {lab_pin.sym} 0 -270 0 0 {name=p17 lab=OUTM}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RL2 w=14e-6 l=3.12e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {matches RL1} 430 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -330 0 0 {name=p18 lab=VCC}
C {lab_pin.sym} 400 -270 0 0 {name=p19 lab=OUTP}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RT w=14e-6 l=2.96e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {60 Ohm: about 0.35 V off the sink's Vce when the tail rises to 1.93 V in limiting at 2.75 V and 125 C} 230 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 170 0 0 {name=p20 lab=E}
C {lab_pin.sym} 200 230 0 0 {name=p21 lab=T}
C {sg13g2_pr/npn13G2.sym} 180 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=5}
T {Nx=5: out_driver's sink scaled by 2.5} 240 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 370 0 1 {name=p22 lab=T}
C {lab_pin.sym} 160 400 0 0 {name=p23 lab=VSINK}
C {lab_pin.sym} 200 430 0 1 {name=p24 lab=S}
C {lab_pin.sym} 200 400 0 1 {name=p25 lab=GND}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RS w=20e-6 l=3.2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
T {45 Ohm: 4.7 mA at tt from VSINK, which holds the limited swing and the power at tt within budget} 230 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 570 0 0 {name=p26 lab=S}
C {lab_pin.sym} 200 630 0 0 {name=p27 lab=GND}
