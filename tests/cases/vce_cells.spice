.subckt core IN OUT VCC GND
XQ1 OUT IN E GND npn13G2 Nx=2
XR1 VCC OUT GND rppd w=1u l=2u m=1 b=0
XQ2 C2 IN
+ GND GND npn13G2 Nx=1
.ends
