* Biessa bias followers: VBCB and VTAIL after a 5 uA step in the load current each feeds

* The blocks are placed one by one as in biessa, so the steps can reach the two nets.
.include spice/biessa.spice
.include benches/photodiode.spice
.include benches/la_load.spice
.param lbond=0.8n

Xcore in vbcb vbcas vcor vtop n vcc 0 biessa_core
Xdriver n vref vtail vtop out vcc 0 out_driver
Xbias iref vbcb vbcas vcor vtop vref vtail vsink vcc 0 bias_net
XCvcc1 vcc 0 cap_cmim w=100u l=100u m=1
XCvcc2 vcc 0 cap_cmim w=100u l=100u m=1
XCvcc3 vcc 0 cap_cmim w=100u l=100u m=1
XCvcc4 vcc 0 cap_cmim w=100u l=100u m=1
Xpd in pd pdref photodiode
Xla out vla 0 la_load

VCC vcc 0 {vdd}
VLA vla 0 {vdd}
IREF 0 iref 100u
RIREF iref 0 1meg
Vpdref pdref 0 0.25
Ipd pdref pd dc 0

* load steps, VTAIL's once VBCB's has settled
Ibcb vbcb 0 dc 0 pulse(0 5u 0.5u 1n 1n 1 2)
Itail vtail 0 dc 0 pulse(0 5u 2.5u 1n 1n 1 2)

.control
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)

set wr_singlescale
set wr_vecnames
save v(vbcb) v(vtail)
tran 0.5n 4.5u 0 0.5n
wrdata follower_step.txt v(vbcb) v(vtail)
.endc
.end
