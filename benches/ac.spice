* Biessa ac bench: transimpedance, bandwidth, group delay and peaking

.include benches/chain.spice
.param cpad_extra=0

* a larger bond pad than the drawn one, for the crossing runs
Cpad_extra in 0 {cpad_extra}

VCC vcc 0 {vdd}
IREF 0 iref 100u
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
wrdata ac.txt v(out)
.endc
.end
