v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=IREF}
C {iopin.sym} -300 20 0 0 {name=p1 lab=VBCB}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VBCAS}
C {iopin.sym} -300 60 0 0 {name=p3 lab=VCOR}
C {iopin.sym} -300 80 0 0 {name=p4 lab=VTOP}
C {iopin.sym} -300 100 0 0 {name=p5 lab=VREF}
C {iopin.sym} -300 120 0 0 {name=p6 lab=VTAIL}
C {iopin.sym} -300 140 0 0 {name=p9 lab=VSINK}
C {iopin.sym} -300 160 0 0 {name=p7 lab=VCC}
C {iopin.sym} -300 180 0 0 {name=p8 lab=GND}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rsu w=1u l=69u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l9 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 30 0 1 {name=l10 sig_type=std_logic lab=IREF}
T {18 kOhm floor: reference holds without IREF} 90 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Qr1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -30 0 1 {name=l11 sig_type=std_logic lab=B1}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=B1}
C {lab_pin.sym} 380 30 0 1 {name=l13 sig_type=std_logic lab=GND}
C {lab_pin.sym} 380 0 0 1 {name=l14 sig_type=std_logic lab=GND}
T {bandgap diode, 20 uA} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=Rr1 w=1u l=30u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l15 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 720 30 0 1 {name=l16 sig_type=std_logic lab=B1}
T {7.8 kOhm sets the diode current} 810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=Qr2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1100 -30 0 1 {name=l17 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1060 0 0 0 {name=l18 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1100 30 0 1 {name=l19 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1100 0 0 1 {name=l20 sig_type=std_logic lab=GND}
T {8:1 area gives the PTAT drop on R3} 1170 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rr3 w=1u l=4u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l21 sig_type=std_logic lab=E2}
C {lab_pin.sym} 0 230 0 1 {name=l22 sig_type=std_logic lab=GND}
T {1.1 kOhm: 20 uA from VT ln 8} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=Rr2 w=1u l=24u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 170 0 1 {name=l23 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 360 230 0 1 {name=l24 sig_type=std_logic lab=C2}
T {6.3 kOhm: output near 1.1 V, flat in temperature} 450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=Qr3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 170 0 1 {name=l25 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 700 200 0 0 {name=l26 sig_type=std_logic lab=C2}
C {lab_pin.sym} 740 230 0 1 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 740 200 0 1 {name=l28 sig_type=std_logic lab=GND}
T {shunt takes IREF and the floor} 810 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cbcb model=cap_cmim w=163u l=163u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l31 sig_type=std_logic lab=VBCB}
C {lab_pin.sym} 0 430 0 1 {name=l32 sig_type=std_logic lab=GND}
T {40 pF: with the follower an 8 MHz low-pass for the reference noise, and the CB base at AC ground} 90 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 400 0 0 {name=Rfb w=1u l=84.9u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 370 0 1 {name=l33 sig_type=std_logic lab=VBCB}
C {lab_pin.sym} 360 430 0 1 {name=l34 sig_type=std_logic lab=GND}
T {22 kOhm: 50 uA in the VBCB follower} 450 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 0 {name=Ctail model=cap_cmim w=81u l=81u m=1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l35 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 720 430 0 1 {name=l36 sig_type=std_logic lab=GND}
T {10 pF holds VTAIL at AC ground, and with Rtd sets its delay} 810 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 400 0 0 {name=Rcas1 w=1u l=8.4u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 370 0 1 {name=l37 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1080 430 0 1 {name=l38 sig_type=std_logic lab=VBCAS}
T {2.2 kOhm feeds the VBCAS diodes, about 300 uA at 2.25 V, so VBCAS keeps up with the supply ramp while the gain stage draws on it} 1170 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 600 0 0 {name=Ccas model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 360 570 0 1 {name=l41 sig_type=std_logic lab=VBCAS}
C {lab_pin.sym} 360 630 0 1 {name=l42 sig_type=std_logic lab=GND}
T {1 pF: VBCAS must rise with VCC at power-up} 450 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=Rrep1 w=2u l=8.2u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 570 0 1 {name=l43 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 630 0 1 {name=l44 sig_type=std_logic lab=RR}
T {pull-up replica, twice RC} 810 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 600 0 0 {name=Rrep2 w=2u l=9.48u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 570 0 1 {name=l45 sig_type=std_logic lab=RR}
C {lab_pin.sym} 1080 630 0 1 {name=l46 sig_type=std_logic lab=VCOR}
T {1.15 RC, leaves the standing surplus} 1170 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Qs model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 770 0 1 {name=l47 sig_type=std_logic lab=VCOR}
C {lab_pin.sym} -20 800 0 0 {name=l48 sig_type=std_logic lab=VBCB}
C {lab_pin.sym} 20 830 0 1 {name=l49 sig_type=std_logic lab=ES}
C {lab_pin.sym} 20 800 0 1 {name=l50 sig_type=std_logic lab=GND}
T {half-scale CB replica at the CB's density} 90 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 800 0 0 {name=Res1 w=2u l=2.05u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 770 0 1 {name=l51 sig_type=std_logic lab=ES}
C {lab_pin.sym} 360 830 0 1 {name=l52 sig_type=std_logic lab=ES2}
T {twice RE} 450 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=Res2 w=2u l=2.05u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 770 0 1 {name=l53 sig_type=std_logic lab=ES2}
C {lab_pin.sym} 720 830 0 1 {name=l54 sig_type=std_logic lab=GND}
T {twice RE} 810 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 800 0 0 {name=Qcr model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 770 0 1 {name=l55 sig_type=std_logic lab=VCOR}
C {lab_pin.sym} 1060 800 0 0 {name=l56 sig_type=std_logic lab=VCOR}
C {lab_pin.sym} 1100 830 0 1 {name=l57 sig_type=std_logic lab=ECR}
C {lab_pin.sym} 1100 800 0 1 {name=l58 sig_type=std_logic lab=GND}
T {sink mirror diode} 1170 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rcr w=2u l=10.1u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l59 sig_type=std_logic lab=ECR}
C {lab_pin.sym} 0 1030 0 1 {name=l60 sig_type=std_logic lab=GND}
T {1.35 kOhm: 2 Rsink RC/(RC - Rsink), undoes the VCOR offset} 90 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1000 0 0 {name=Ccor model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 360 970 0 1 {name=l61 sig_type=std_logic lab=VCOR}
C {lab_pin.sym} 360 1030 0 1 {name=l62 sig_type=std_logic lab=GND}
T {5.5 pF keeps replica noise out of the sink} 450 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1000 0 0 {name=Rtop w=4u l=12u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 970 0 1 {name=l63 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 1030 0 1 {name=l64 sig_type=std_logic lab=VTOP}
T {800 Ohm feed for the 3 Vbe clamp} 810 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1000 0 0 {name=Qt1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 970 0 1 {name=l65 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1060 1000 0 0 {name=l66 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 1100 1030 0 1 {name=l67 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1100 1000 0 1 {name=l68 sig_type=std_logic lab=GND}
T {clamp diode} 1170 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Qt2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 0 1 {name=l69 sig_type=std_logic lab=T1}
C {lab_pin.sym} -20 1200 0 0 {name=l70 sig_type=std_logic lab=T1}
C {lab_pin.sym} 20 1230 0 1 {name=l71 sig_type=std_logic lab=T2}
C {lab_pin.sym} 20 1200 0 1 {name=l72 sig_type=std_logic lab=GND}
T {clamp diode} 90 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 1200 0 0 {name=Qt3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 1170 0 1 {name=l73 sig_type=std_logic lab=T2}
C {lab_pin.sym} 340 1200 0 0 {name=l74 sig_type=std_logic lab=T2}
C {lab_pin.sym} 380 1230 0 1 {name=l75 sig_type=std_logic lab=GND}
C {lab_pin.sym} 380 1200 0 1 {name=l76 sig_type=std_logic lab=GND}
T {clamp diode} 450 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=Ctop model=cap_cmim w=54.8u l=54.8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l77 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 720 1230 0 1 {name=l78 sig_type=std_logic lab=GND}
T {4.6 pF cascode base decoupling, and its lag in the supply ramp splits the Vce between the cascodes and the core follower} 810 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1200 0 0 {name=Rd1 w=2u l=8.2u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1170 0 1 {name=l79 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1080 1230 0 1 {name=l80 sig_type=std_logic lab=D1}
T {dummy pull-up, 4 RC} 1170 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=Rd2 w=2u l=8.2u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l81 sig_type=std_logic lab=D1}
C {lab_pin.sym} 0 1430 0 1 {name=l82 sig_type=std_logic lab=D2}
T {dummy pull-up} 90 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1400 0 0 {name=Rd3 w=2u l=8.2u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1370 0 1 {name=l83 sig_type=std_logic lab=D2}
C {lab_pin.sym} 360 1430 0 1 {name=l84 sig_type=std_logic lab=D3}
T {dummy pull-up} 450 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1400 0 0 {name=Rd4 w=2u l=8.2u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1370 0 1 {name=l85 sig_type=std_logic lab=D3}
C {lab_pin.sym} 720 1430 0 1 {name=l86 sig_type=std_logic lab=DX}
T {dummy pull-up} 810 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1400 0 0 {name=Qdcb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 1370 0 1 {name=l87 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1060 1400 0 0 {name=l88 sig_type=std_logic lab=VBCB}
C {lab_pin.sym} 1100 1430 0 1 {name=l89 sig_type=std_logic lab=DE}
C {lab_pin.sym} 1100 1400 0 1 {name=l90 sig_type=std_logic lab=GND}
T {quarter-scale CB} 1170 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=Rde1 w=2u l=2.05u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l91 sig_type=std_logic lab=DE}
C {lab_pin.sym} 0 1630 0 1 {name=l92 sig_type=std_logic lab=DE1}
T {dummy RE, 4 RE} 90 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1600 0 0 {name=Rde2 w=2u l=2.05u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1570 0 1 {name=l93 sig_type=std_logic lab=DE1}
C {lab_pin.sym} 360 1630 0 1 {name=l94 sig_type=std_logic lab=DE2}
T {dummy RE} 450 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1600 0 0 {name=Rde3 w=2u l=2.05u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1570 0 1 {name=l95 sig_type=std_logic lab=DE2}
C {lab_pin.sym} 720 1630 0 1 {name=l96 sig_type=std_logic lab=DE3}
T {dummy RE} 810 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1600 0 0 {name=Rde4 w=2u l=2.05u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1570 0 1 {name=l97 sig_type=std_logic lab=DE3}
C {lab_pin.sym} 1080 1630 0 1 {name=l98 sig_type=std_logic lab=GND}
T {dummy RE} 1170 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=Qds model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1770 0 1 {name=l99 sig_type=std_logic lab=DX}
C {lab_pin.sym} -20 1800 0 0 {name=l100 sig_type=std_logic lab=VCOR}
C {lab_pin.sym} 20 1830 0 1 {name=l101 sig_type=std_logic lab=DS}
C {lab_pin.sym} 20 1800 0 1 {name=l102 sig_type=std_logic lab=GND}
T {quarter-scale sink} 90 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1800 0 0 {name=Rds1 w=2u l=2.95u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1770 0 1 {name=l103 sig_type=std_logic lab=DS}
C {lab_pin.sym} 360 1830 0 1 {name=l104 sig_type=std_logic lab=DS1}
T {dummy Rsink, 4 Rsink} 450 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1800 0 0 {name=Rds2 w=2u l=2.95u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1770 0 1 {name=l105 sig_type=std_logic lab=DS1}
C {lab_pin.sym} 720 1830 0 1 {name=l106 sig_type=std_logic lab=DS2}
T {dummy Rsink} 810 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1800 0 0 {name=Rds3 w=2u l=2.95u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1770 0 1 {name=l107 sig_type=std_logic lab=DS2}
C {lab_pin.sym} 1080 1830 0 1 {name=l108 sig_type=std_logic lab=DS3}
T {dummy Rsink} 1170 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=Rds4 w=2u l=2.95u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 1 {name=l109 sig_type=std_logic lab=DS3}
C {lab_pin.sym} 0 2030 0 1 {name=l110 sig_type=std_logic lab=GND}
T {dummy Rsink} 90 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 2000 0 0 {name=Qd1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 1970 0 1 {name=l111 sig_type=std_logic lab=DC1}
C {lab_pin.sym} 340 2000 0 0 {name=l112 sig_type=std_logic lab=DX}
C {lab_pin.sym} 380 2030 0 1 {name=l113 sig_type=std_logic lab=GND}
C {lab_pin.sym} 380 2000 0 1 {name=l114 sig_type=std_logic lab=GND}
T {quarter-scale CE} 450 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 2000 0 0 {name=Qd2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1970 0 1 {name=l115 sig_type=std_logic lab=DN}
C {lab_pin.sym} 700 2000 0 0 {name=l116 sig_type=std_logic lab=VBCAS}
C {lab_pin.sym} 740 2030 0 1 {name=l117 sig_type=std_logic lab=DC1}
C {lab_pin.sym} 740 2000 0 1 {name=l118 sig_type=std_logic lab=GND}
T {dummy cascode} 810 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 2000 0 0 {name=Rdl1 w=4u l=4.4u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1970 0 1 {name=l119 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1080 2030 0 1 {name=l120 sig_type=std_logic lab=DL1}
T {dummy RL, 4 RL} 1170 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=Rdl2 w=4u l=4.4u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 1 {name=l121 sig_type=std_logic lab=DL1}
C {lab_pin.sym} 0 2230 0 1 {name=l122 sig_type=std_logic lab=DL2}
T {dummy RL} 90 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 2200 0 0 {name=Rdl3 w=4u l=4.4u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2170 0 1 {name=l123 sig_type=std_logic lab=DL2}
C {lab_pin.sym} 360 2230 0 1 {name=l124 sig_type=std_logic lab=DL3}
T {dummy RL} 450 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 2200 0 0 {name=Rdl4 w=4u l=4.4u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2170 0 1 {name=l125 sig_type=std_logic lab=DL3}
C {lab_pin.sym} 720 2230 0 1 {name=l126 sig_type=std_logic lab=DN}
T {dummy RL} 810 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 2200 0 0 {name=Qd3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 2170 0 1 {name=l127 sig_type=std_logic lab=DC3}
C {lab_pin.sym} 1060 2200 0 0 {name=l128 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1100 2230 0 1 {name=l129 sig_type=std_logic lab=DF0}
C {lab_pin.sym} 1100 2200 0 1 {name=l130 sig_type=std_logic lab=GND}
T {dummy follower at a quarter of Q3's density} 1170 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=Rdoff w=2u l=1u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 1 {name=l131 sig_type=std_logic lab=DF0}
C {lab_pin.sym} 0 2430 0 1 {name=l132 sig_type=std_logic lab=DF}
T {165 Ohm makes up the follower's lower Vbe} 90 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 2400 0 0 {name=Qd4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 2370 0 1 {name=l133 sig_type=std_logic lab=DC4}
C {lab_pin.sym} 340 2400 0 0 {name=l134 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 380 2430 0 1 {name=l135 sig_type=std_logic lab=DC3}
C {lab_pin.sym} 380 2400 0 1 {name=l136 sig_type=std_logic lab=GND}
T {dummy follower cascode} 450 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 2400 0 0 {name=Rdc4 w=4u l=8u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2370 0 1 {name=l137 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 2430 0 1 {name=l138 sig_type=std_logic lab=DC4}
T {540 Ohm: as Rc4 at a quarter of the current} 810 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 2400 0 0 {name=Rdfe1 w=2u l=3.0u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2370 0 1 {name=l139 sig_type=std_logic lab=DF}
C {lab_pin.sym} 1080 2430 0 1 {name=l140 sig_type=std_logic lab=DFE1}
T {dummy follower load, 4 Rfe} 1170 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=Rdfe2 w=2u l=3.0u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l141 sig_type=std_logic lab=DFE1}
C {lab_pin.sym} 0 2630 0 1 {name=l142 sig_type=std_logic lab=DFE2}
T {dummy follower load} 90 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 2600 0 0 {name=Rdfe3 w=2u l=3.0u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2570 0 1 {name=l143 sig_type=std_logic lab=DFE2}
C {lab_pin.sym} 360 2630 0 1 {name=l144 sig_type=std_logic lab=DFE3}
T {dummy follower load} 450 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 2600 0 0 {name=Rdfe4 w=2u l=3.0u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2570 0 1 {name=l145 sig_type=std_logic lab=DFE3}
C {lab_pin.sym} 720 2630 0 1 {name=l146 sig_type=std_logic lab=GND}
T {dummy follower load} 810 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 2600 0 0 {name=Rdf1 w=1u l=5.6u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2570 0 1 {name=l147 sig_type=std_logic lab=DF}
C {lab_pin.sym} 1080 2630 0 1 {name=l148 sig_type=std_logic lab=DFF1}
T {dummy Rf, 4 Rf} 1170 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=Rdf2 w=1u l=5.6u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 1 {name=l149 sig_type=std_logic lab=DFF1}
C {lab_pin.sym} 0 2830 0 1 {name=l150 sig_type=std_logic lab=DFF2}
T {dummy Rf} 90 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 2800 0 0 {name=Rdf3 w=1u l=5.6u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2770 0 1 {name=l151 sig_type=std_logic lab=DFF2}
C {lab_pin.sym} 360 2830 0 1 {name=l152 sig_type=std_logic lab=DFF3}
T {dummy Rf} 450 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 2800 0 0 {name=Rdf4 w=1u l=5.6u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2770 0 1 {name=l153 sig_type=std_logic lab=DFF3}
C {lab_pin.sym} 720 2830 0 1 {name=l154 sig_type=std_logic lab=DX}
T {dummy Rf} 810 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 2800 0 0 {name=Rref w=1u l=1.66u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2770 0 1 {name=l155 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1080 2830 0 1 {name=l156 sig_type=std_logic lab=VREF}
T {500 Ohm low-pass keeps the dummy noise off the pair; low, since the pair base current moves VREF through it} 1170 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=Cref model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 1 {name=l157 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 3030 0 1 {name=l158 sig_type=std_logic lab=GND}
T {5 pF: with the 10 pF in out_driver a 20 MHz corner, far below the band} 90 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3400 0 0 {name=Rt w=1u l=38.4u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3370 0 1 {name=l161 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 3430 0 1 {name=l162 sig_type=std_logic lab=T}
T {10 kOhm feeds the level-shift diode from VCC} 90 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 3400 0 0 {name=Qdl model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 380 3370 0 1 {name=l163 sig_type=std_logic lab=T}
C {lab_pin.sym} 340 3400 0 0 {name=l164 sig_type=std_logic lab=T}
C {lab_pin.sym} 380 3430 0 1 {name=l165 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 380 3400 0 1 {name=l166 sig_type=std_logic lab=GND}
T {diode lifts the reference one Vbe for the followers, Nx=4 as they are, so VBCB and VTAIL keep their levels} 450 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3600 0 0 {name=Qfb model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 3570 0 1 {name=l171 sig_type=std_logic lab=CF}
C {lab_pin.sym} -20 3600 0 0 {name=l172 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 3630 0 1 {name=l173 sig_type=std_logic lab=VBCB}
C {lab_pin.sym} 20 3600 0 1 {name=l174 sig_type=std_logic lab=GND}
T {VBCB follower, Nx=4 charges its 40 pF early in the supply ramp at 5 mA} 90 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 3600 0 0 {name=Qft model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 380 3570 0 1 {name=l175 sig_type=std_logic lab=CF}
C {lab_pin.sym} 340 3600 0 0 {name=l176 sig_type=std_logic lab=T}
C {lab_pin.sym} 380 3630 0 1 {name=l177 sig_type=std_logic lab=TF}
C {lab_pin.sym} 380 3600 0 1 {name=l178 sig_type=std_logic lab=GND}
T {VTAIL follower, the tail sinks' base, Nx=4 as Qfb} 450 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 3600 0 0 {name=Rft w=1u l=84.9u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 3570 0 1 {name=l179 sig_type=std_logic lab=TF}
C {lab_pin.sym} 720 3630 0 1 {name=l180 sig_type=std_logic lab=GND}
T {22 kOhm: 50 uA in the VTAIL follower} 810 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3800 0 0 {name=Qcf model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 3770 0 1 {name=l201 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 3800 0 0 {name=l202 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 3830 0 1 {name=l203 sig_type=std_logic lab=CF}
C {lab_pin.sym} 20 3800 0 1 {name=l204 sig_type=std_logic lab=GND}
T {diode limits the drop to one Vbe while the followers charge their capacitors at power-up, Nx=8 for 7 mA at -40 C} 90 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 3800 0 0 {name=Qsr model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 3770 0 1 {name=l209 sig_type=std_logic lab=DN}
C {lab_pin.sym} 700 3800 0 0 {name=l210 sig_type=std_logic lab=DN}
C {lab_pin.sym} 740 3830 0 1 {name=l211 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 740 3800 0 1 {name=l212 sig_type=std_logic lab=GND}
T {conducts only while VREF lags the dummy at power-up} 810 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 4200 0 0 {name=Qc1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 4170 0 1 {name=l231 sig_type=std_logic lab=VBCAS}
C {lab_pin.sym} -20 4200 0 0 {name=l232 sig_type=std_logic lab=VBCAS}
C {lab_pin.sym} 20 4230 0 1 {name=l233 sig_type=std_logic lab=CAS1}
C {lab_pin.sym} 20 4200 0 1 {name=l234 sig_type=std_logic lab=GND}
T {VBCAS at 2 Vbe, Q1 keeps about 0.6 V at every corner} 90 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 4200 0 0 {name=Qc2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 4170 0 1 {name=l235 sig_type=std_logic lab=CAS1}
C {lab_pin.sym} 340 4200 0 0 {name=l236 sig_type=std_logic lab=CAS1}
C {lab_pin.sym} 380 4230 0 1 {name=l237 sig_type=std_logic lab=GND}
C {lab_pin.sym} 380 4200 0 1 {name=l238 sig_type=std_logic lab=GND}
T {below 2 Vbe of supply VBCAS follows VCC, so the cascode never holds the ramp} 450 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4400 0 0 {name=Rcf w=1u l=11.3u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4370 0 1 {name=l241 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 4430 0 1 {name=l242 sig_type=std_logic lab=CF}
T {3 kOhm carries the followers' DC, so they keep 0.8 V at 2.25 V and -40 C} 90 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 3600 0 0 {name=Rtd w=1u l=3.8u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 3570 0 1 {name=l181 sig_type=std_logic lab=TF}
C {lab_pin.sym} 1080 3630 0 1 {name=l182 sig_type=std_logic lab=VTAIL}
T {1 kOhm with Ctail delays VTAIL about 10 ns, so the driver's tails stay off while N is low in the supply ramp and cannot saturate} 1170 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 4600 0 0 {name=Qfs model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 4570 0 1 {name=l251 sig_type=std_logic lab=CS}
C {lab_pin.sym} -20 4600 0 0 {name=l252 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 4630 0 1 {name=l253 sig_type=std_logic lab=VSINK}
C {lab_pin.sym} 20 4600 0 1 {name=l254 sig_type=std_logic lab=GND}
T {VSINK follower for the limiting stages' sinks, no delay, so they conduct as VCC ramps; Nx=4 as Qft} 90 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 4600 0 0 {name=Rfs w=1u l=38.6u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 4570 0 1 {name=l255 sig_type=std_logic lab=VSINK}
C {lab_pin.sym} 360 4630 0 1 {name=l256 sig_type=std_logic lab=GND}
T {10 kOhm: 100 uA, above the sinks' base current at every corner} 450 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 4600 0 0 {name=Rcs w=1u l=12.4u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 4570 0 1 {name=l257 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 4630 0 1 {name=l258 sig_type=std_logic lab=CS}
T {3.2 kOhm: its own collector load, off Rcf, holds Qfs under 1.5 V at 2.75 V} 810 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 4600 0 0 {name=Csink model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 4570 0 1 {name=l259 sig_type=std_logic lab=VSINK}
C {lab_pin.sym} 1080 4630 0 1 {name=l260 sig_type=std_logic lab=GND}
T {2 pF keeps the stages' tail currents from talking through the shared base line} 1170 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4800 0 0 {name=Cdpu model=cap_cmim w=89.5u l=89.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4770 0 1 {name=l261 sig_type=std_logic lab=D2}
C {lab_pin.sym} 0 4830 0 1 {name=l262 sig_type=std_logic lab=GND}
T {12 pF at the middle of the dummy pull-up, so VREF follows N's supply ripple; a full quarter of Cpu (17.9 pF) matched N exactly and left OUT 0.3 dB over VCC at ff_cold} 90 4840 0 0 0.2 0.2 {}
