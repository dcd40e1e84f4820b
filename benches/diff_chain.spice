* Biessa_diff with its bench neighbours: photodiode and bondwire on IN, the decision input on OUTP and OUTM

.include spice/biessa_diff.spice
.include benches/photodiode.spice
.include benches/decision_input.spice
.param lbond=0.8n

Xdut in outp outm iref vcc 0 biessa_diff
Xpd in pd pdref photodiode
Xdec outp outm vdec 0 decision_input

* The decision input has its own supply, so the IP's power is read from VCC and IREF alone.
VDEC vdec 0 {vdd}
RIREF iref 0 1meg
