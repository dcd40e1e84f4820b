* Biessa core ac bench: photocurrent to N, with the driver's input as the load

* biessa_core is the only cell of this configuration, so the blocks around it
* come from their own netlists here.
.include build/netlists/cells/out_driver.spice
.include build/netlists/cells/bias_net.spice
.include benches/photodiode.spice
.include benches/la_load.spice
.param lbond=0.8n

Xcore in vbcb vbcas vcor vtop n vcc 0 biessa_core
Xdriver n vref vtail vtop out vcc 0 out_driver
Xbias iref vbcb vbcas vcor vtop vref vtail vsink vcc 0 bias_net
Xpd in pd pdref photodiode
Xla out vla 0 la_load

VCC vcc 0 {vdd}
VLA vla 0 {vdd}
IREF 0 iref 100u
RIREF iref 0 1meg
Vpdref pdref 0 0.25
Ipd pdref pd dc 0 ac 1

.control
* shunt return at the run's own .op level of IN
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op

ac dec 100 1e6 40e9
set wr_singlescale
set wr_vecnames
wrdata core_ac.txt v(n)
.endc
.end
