* Biessa step bench: overshoot and ringing on a 0 to 100 uA photocurrent step

.include benches/chain.spice

VCC vcc 0 {vdd}
IREF 0 iref 100u
Vpdref pdref 0 0.25
* linear edge of 41.7 ps, 25 ps from 20 to 80 %
Ipd pdref pd dc 0 pulse(0 100u 1n 41.7p 41.7p 10n 20n)

.control
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)

save v(out)
tran 0.5p 4.5n 0 0.5p
meas tran out_dark avg v(out) from=0.5n to=0.95n
meas tran out_final avg v(out) from=4n to=4.5n
meas tran out_peak max v(out) from=1n to=4.5n
meas tran ripple_high max v(out) from=2.5n to=3.5n
meas tran ripple_low min v(out) from=2.5n to=3.5n
let step_v = out_final - out_dark
let overshoot_pct = 100 * (out_peak - out_final) / step_v
let ringing_pct = 100 * (ripple_high - ripple_low) / step_v
let step_mv = 1000 * step_v
print step_mv overshoot_pct ringing_pct
.endc
.end
