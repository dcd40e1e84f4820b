v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=IN}
C {iopin.sym} -300 20 0 0 {name=p1 lab=VBCB}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VCOR}
C {iopin.sym} -300 60 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 80 0 0 {name=p4 lab=VCC}
C {iopin.sym} -300 100 0 0 {name=p5 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qcb model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=VBCB}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=E}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=GND}
T {Nx=4 halves rb noise and self-heating at 1.3 mA} 90 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=Rq w=4.6u l=0.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 1 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 360 30 0 1 {name=l11 sig_type=std_logic lab=E}
T {RQ 43.5 Ohm: with 1/gm damps the bondwire pair, drawn pad and slow HBT with low R, l at the 0.5 um minimum} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=Re w=2u l=2.05u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l12 sig_type=std_logic lab=E}
C {lab_pin.sym} 720 30 0 1 {name=l13 sig_type=std_logic lab=GND}
T {RE 300 Ohm: 1 mA CB, quieter than 208 Ohm, CB Vce 0.41 V hot} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=Rca w=2u l=3.965u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l14 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1080 30 0 1 {name=l15 sig_type=std_logic lab=P}
T {RC 1.1 kOhm in two halves: pull-up above CB current at every corner, less noise than 850 Ohm} 1170 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 200 0 0 {name=Rcb w=2u l=3.965u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 170 0 1 {name=l22 sig_type=std_logic lab=P}
C {lab_pin.sym} 1080 230 0 1 {name=l23 sig_type=std_logic lab=OUT}
T {second half of RC; P then sits a Vbe under VCC, where Qsu brings it in the ramp} 1170 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cpu model=cap_cmim w=218.5u l=218.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l24 sig_type=std_logic lab=P}
C {lab_pin.sym} 0 430 0 1 {name=l25 sig_type=std_logic lab=GND}
T {71.5 pF: with the two halves an 8 MHz low-pass, so supply ripple stays out of X without moving the DC path} 90 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Qsink model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 170 0 1 {name=l16 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=VCOR}
C {lab_pin.sym} 20 230 0 1 {name=l18 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 200 0 1 {name=l19 sig_type=std_logic lab=GND}
T {Nx=4 matches the VCOR replica's current density} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=Rsink w=2u l=2.95u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 170 0 1 {name=l20 sig_type=std_logic lab=S}
C {lab_pin.sym} 360 230 0 1 {name=l21 sig_type=std_logic lab=GND}
T {417 Ohm: quiet sink, Vce above 0.35 V cold} 450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 400 0 0 {name=Qsu model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 380 370 0 1 {name=l26 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 340 400 0 0 {name=l27 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 430 0 1 {name=l28 sig_type=std_logic lab=P}
C {lab_pin.sym} 380 400 0 1 {name=l29 sig_type=std_logic lab=GND}
T {charges Cpu from VCC while the supply ramps, so X and the CE come up with it; off once B settles to P} 450 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 0 {name=Csu model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l30 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 430 0 1 {name=l31 sig_type=std_logic lab=B}
T {4 pF: with Rsu a 500 ns time constant at B, and little charge left to bleed into P after the ramp, so start-up settles sooner} 810 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 400 0 0 {name=Rsu w=1u l=490u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 370 0 1 {name=l32 sig_type=std_logic lab=B}
C {lab_pin.sym} 1080 430 0 1 {name=l33 sig_type=std_logic lab=P}
T {125 kOhm: B stays near VCC through a 150 ns ramp, then returns to P so Qsu rests at zero Vbe; 25 kOhm on 8 pF let P lag a 100 ns ramp} 1170 440 0 0 0.2 0.2 {}
