* Biessa supply rejection bench: OUT and N against an ac source on VCC, dark input

.include benches/chain.spice

VCC vcc 0 dc {vdd} ac 1
IREF 0 iref 100u
Vpdref pdref 0 0.25
Ipd pdref pd dc 0

.control
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op

ac dec 20 1e6 5e9
let out_db = vdb(out)
let n_db = vdb(xdut.n)
meas ac supply_out_max_db max out_db
meas ac supply_n_max_db max n_db
meas ac supply_out_at_mhz find out_db at=1e6
meas ac supply_out_at_100mhz find out_db at=100e6
set wr_singlescale
set wr_vecnames
wrdata psrr.txt out_db n_db
print supply_out_max_db supply_n_max_db
.endc
.end
