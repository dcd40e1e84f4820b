* Bench load: the decision circuit's input pair and its 20 fF a side

.subckt decision_input INP INM VCC GND
* about 1 mA of tail from RT; with the whole tail through one side, RC's drop of
* about 0.45 V keeps that side out of saturation
XQ1 C1 INP E GND npn13G2 Nx=2
XQ2 C2 INM E GND npn13G2 Nx=2
XRC1 VCC C1 GND rppd w=4u l=5.8u m=1 b=0
XRC2 VCC C2 GND rppd w=4u l=5.8u m=1 b=0
XRT E GND GND rppd w=2u l=10.4u m=1 b=0
C1 INP GND 20f
C2 INM GND 20f
.ends decision_input
