* Biessa_diff supply rejection bench: OUTP - OUTM against a ripple on VCC, referred
* to the input through the differential transimpedance, dark input

.include benches/diff_chain.spice

VCC vcc 0 dc {vdd} ac 0
IREF 0 iref 100u
Vpdref pdref 0 0.25
Ipd pdref pd dc 0 ac 1

.control
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op

* transimpedance, then the ripple alone
ac dec 20 1e6 5e9
let zt = v(outp) - v(outm)
set transimpedance = "$curplot"
alter ipd ac = 0
alter vcc ac = 1
ac dec 20 1e6 5e9
let ripple = v(outp) - v(outm)

* A/V is 1000 uA per mV
let psrr_ua_per_mv = 1000 * mag(ripple) / mag({$transimpedance}.zt)
meas ac psrr_max_ua_per_mv max psrr_ua_per_mv
meas ac psrr_at_10mhz find psrr_ua_per_mv at=10e6
set wr_singlescale
set wr_vecnames
wrdata psrr.txt psrr_ua_per_mv
.endc
.end
