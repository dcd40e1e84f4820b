* Bench load: the limiting amplifier's input follower and its 20 fF

.subckt la_load IN VCC GND
* RC about RE holds Vce under 1.5 V at 2.75 V, since its drop grows with the current
XQ1 C IN E GND npn13G2 Nx=2
XRC VCC C GND rppd w=4u l=8.97u m=1 b=0
XRE E GND GND rppd w=4u l=8.05u m=1 b=0
C1 IN GND 20f
.ends la_load
