* Biessa with its bench neighbours: photodiode and bondwire on IN, the LA input on OUT

.include spice/biessa.spice
.include benches/photodiode.spice
.include benches/la_load.spice
.param lbond=0.8n

Xdut in out iref vcc 0 biessa
Xpd in pd pdref photodiode
Xla out vla 0 la_load

* The LA has its own supply, so the IP's power is read from VCC and IREF alone.
VLA vla 0 {vdd}
RIREF iref 0 1meg
