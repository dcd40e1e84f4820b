v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset loop: sense divider, gm-C integrator across X and XD, and a current into RVR} -200 -720 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=SP}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=SM}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VREF}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=VR}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=VTAIL}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=VCC}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=GND}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RS1P w=0.5e-6 l=55e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
T {150 kOhm over 100 kOhm puts the pair's gates at 0.4 of SP, under 1.05 V at 2.75 V} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l100 sig_type=std_logic lab=SP}
C {lab_pin.sym} 0 30 0 0 {name=l101 sig_type=std_logic lab=FP}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RS1M w=0.5e-6 l=55e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
T {matches RS1P} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l102 sig_type=std_logic lab=SM}
C {lab_pin.sym} 400 30 0 0 {name=l103 sig_type=std_logic lab=FM}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RS2P w=0.5e-6 l=36.8e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
T {100 kOhm, lower leg of the divider} 840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l104 sig_type=std_logic lab=FP}
C {lab_pin.sym} 800 30 0 0 {name=l105 sig_type=std_logic lab=GND}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RS2M w=0.5e-6 l=36.8e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
T {matches RS2P} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l106 sig_type=std_logic lab=FM}
C {lab_pin.sym} 1200 30 0 0 {name=l107 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CS model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
T {0.2 pF across 60 kOhm a side with the gates: sense low-pass near 6 MHz, keeps the bit rate off the pair} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l108 sig_type=std_logic lab=FP}
C {lab_pin.sym} 0 330 0 0 {name=l109 sig_type=std_logic lab=FM}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MB w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias diode, 5 uA at 2.5 V} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 330 0 1 {name=l110 sig_type=std_logic lab=PB}
C {lab_pin.sym} 380 300 0 0 {name=l111 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 270 0 1 {name=l112 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 420 300 0 1 {name=l113 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rhigh.sym} 800 300 0 0 {name=RB w=0.5e-6 l=114e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
T {310 kOhm sets the bias; same material as RD3, so the RD drops track} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 270 0 0 {name=l114 sig_type=std_logic lab=PB}
C {lab_pin.sym} 800 330 0 0 {name=l115 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MT1 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 uA tail, one under each side} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 330 0 1 {name=l116 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1180 300 0 0 {name=l117 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 270 0 1 {name=l118 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1220 300 0 1 {name=l119 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MT2 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MT1} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l120 sig_type=std_logic lab=S2}
C {lab_pin.sym} -20 600 0 0 {name=l121 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 570 0 1 {name=l122 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 600 0 1 {name=l123 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=RE w=0.5e-6 l=487e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
T {1.32 MOhm: about 0.75 uS, sets the loop's corner near 430 kHz at ff_cold, where the stages' gain is highest} 440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 570 0 0 {name=l124 sig_type=std_logic lab=S1}
C {lab_pin.sym} 400 630 0 0 {name=l125 sig_type=std_logic lab=S2}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=M1 w=20u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {160 um2 for offset, L=8u for output resistance; body on source keeps the tails' headroom at 2.25 V} 840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 630 0 1 {name=l126 sig_type=std_logic lab=XD}
C {lab_pin.sym} 780 600 0 0 {name=l127 sig_type=std_logic lab=FP}
C {lab_pin.sym} 820 570 0 1 {name=l128 sig_type=std_logic lab=S1}
C {lab_pin.sym} 820 600 0 1 {name=l129 sig_type=std_logic lab=S1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=M2 w=20u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches M1} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 630 0 1 {name=l130 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 600 0 0 {name=l131 sig_type=std_logic lab=FM}
C {lab_pin.sym} 1220 570 0 1 {name=l132 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1220 600 0 1 {name=l133 sig_type=std_logic lab=S2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M3 w=4u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror diode, the plate XD of CI} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l134 sig_type=std_logic lab=XD}
C {lab_pin.sym} -20 900 0 0 {name=l135 sig_type=std_logic lab=XD}
C {lab_pin.sym} 20 930 0 1 {name=l136 sig_type=std_logic lab=D3}
C {lab_pin.sym} 20 900 0 1 {name=l137 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=M4 w=4u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches M3, L=6u and RD4 give X about 70 dB of loop gain at DC} 440 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 1 {name=l138 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 900 0 0 {name=l139 sig_type=std_logic lab=XD}
C {lab_pin.sym} 420 930 0 1 {name=l140 sig_type=std_logic lab=D4}
C {lab_pin.sym} 420 900 0 1 {name=l141 sig_type=std_logic lab=GND}
C {sg13g2_pr/rhigh.sym} 800 900 0 0 {name=RD3 w=0.5e-6 l=18.4e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
T {50 kOhm: with M5 sets the output transconductance} 840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 870 0 0 {name=l142 sig_type=std_logic lab=D3}
C {lab_pin.sym} 800 930 0 0 {name=l143 sig_type=std_logic lab=GND}
C {sg13g2_pr/rhigh.sym} 1200 900 0 0 {name=RD4 w=0.5e-6 l=18.4e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
T {matches RD3} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 870 0 0 {name=l144 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1200 930 0 0 {name=l145 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CI model=cap_cmim w=150.6u l=150.6u m=1 spiceprefix=X}
T {34 pF integrator between X and XD; both plates sit a Vgs up in the supply ramp, so VR starts at VREF} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l146 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 1230 0 0 {name=l147 sig_type=std_logic lab=XD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=M5 w=120u l=6u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {30 times M3: 150 uA, sourced into VR through M7 and M8} 440 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l148 sig_type=std_logic lab=P7}
C {lab_pin.sym} 380 1200 0 0 {name=l149 sig_type=std_logic lab=XD}
C {lab_pin.sym} 420 1230 0 1 {name=l150 sig_type=std_logic lab=D5}
C {lab_pin.sym} 420 1200 0 1 {name=l151 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=M6 w=120u l=6u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches M5 but follows X, so the net current into VR is zero with CI empty} 840 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 1 {name=l152 sig_type=std_logic lab=VR}
C {lab_pin.sym} 780 1200 0 0 {name=l153 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 1230 0 1 {name=l154 sig_type=std_logic lab=D6}
C {lab_pin.sym} 820 1200 0 1 {name=l155 sig_type=std_logic lab=GND}
C {sg13g2_pr/rhigh.sym} 1200 1200 0 0 {name=RD5 w=6e-6 l=7.35e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
T {RD3 over 30} 1240 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1170 0 0 {name=l156 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1200 1230 0 0 {name=l157 sig_type=std_logic lab=GND}
C {sg13g2_pr/rhigh.sym} 0 1500 0 0 {name=RD6 w=6e-6 l=7.35e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
T {matches RD5} 40 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1470 0 0 {name=l158 sig_type=std_logic lab=D6}
C {lab_pin.sym} 0 1530 0 0 {name=l159 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=M7 w=80u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror for M5's current, wide for 0.3 V of Vov at 150 uA} 440 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1530 0 1 {name=l160 sig_type=std_logic lab=P7}
C {lab_pin.sym} 380 1500 0 0 {name=l161 sig_type=std_logic lab=P7}
C {lab_pin.sym} 420 1470 0 1 {name=l162 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 420 1500 0 1 {name=l163 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=M8 w=86u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sources into VR, still saturated at VR + 0.3 V at 2.5 V; 86u against M7's 80u makes up its lower Vds, so VR starts near its settled level} 840 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1530 0 1 {name=l164 sig_type=std_logic lab=VR}
C {lab_pin.sym} 780 1500 0 0 {name=l165 sig_type=std_logic lab=P7}
C {lab_pin.sym} 820 1470 0 1 {name=l166 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 820 1500 0 1 {name=l167 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rhigh.sym} 1200 1500 0 0 {name=RVR w=2e-6 l=2.94e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
T {2 kOhm: VR = VREF + I x RVR; rhigh, so the loop gain tracks RE and RD} 1240 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1470 0 0 {name=l168 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1200 1530 0 0 {name=l169 sig_type=std_logic lab=VR}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CVR model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {5 pF: 16 MHz pole with RVR, a decade and more above the unity gain, and VR's noise kept off the band} 40 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1770 0 0 {name=l170 sig_type=std_logic lab=VR}
C {lab_pin.sym} 0 1830 0 0 {name=l171 sig_type=std_logic lab=GND}
