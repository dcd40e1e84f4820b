* out_driver ac bench: N to OUT, with the limiting amplifier's input as the load

* out_driver is the only cell of this configuration, so bias_net comes from its
* own netlist here.
.include build/netlists/cells/bias_net.spice
.include benches/la_load.spice

Xdriver in vref vtail vtop out vccd 0 out_driver
Xbias iref vbcb vbcas vcor vtop vref vtail vsink vcc 0 bias_net
Xla out vla 0 la_load

* the driver on a supply source of its own, for its rail current
VCCD vccd 0 {vdd}
VCC vcc 0 {vdd}
VLA vla 0 {vdd}
IREF 0 iref 100u
RIREF iref 0 1meg

* IN rides on VREF, which bias_net holds at the replica of N's level
EN nlevel 0 vref 0 1
VIN in nlevel dc 0 ac 1

.control
op
let vcc_ma = -i(vccd) * 1000
let in_v = v(in)
let out_v = v(out)
print vcc_ma in_v out_v

ac dec 100 1e6 200e9
meas ac gain_db find vdb(out) at=100e6
set wr_singlescale
set wr_vecnames
wrdata driver_ac.txt v(out)
.endc
.end
