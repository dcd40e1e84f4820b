* core, extracted by Magic
.subckt core IN OUT VCC GND
X0 VCC OUT GND rppd l=2u w=1u b=0
Xinput_XQ1 OUT IN xinput_e GND npn13g2 nx=2
Xinput_XQ2 xinput_c2 IN GND GND npn13g2 nx=1
Cw0 GND IN 1.6e-14
.ends
