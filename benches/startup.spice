* Biessa start-up bench: supply and IREF ramp together, settling of OUT and power

.include benches/chain.spice

VCC vcc 0 dc {vdd} pwl(0 0 20n {vdd})
IREF 0 iref dc 100u pwl(0 0 20n 100u)
Vpdref pdref 0 0.25
Ipd pdref pd dc 0

.control
* full-supply .op: the levels to settle to, and the shunt return held at IN's level
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op
set out_op = "$&v(out)"
set in_op = "$&v(in)"

save v(out) v(in) v(vcc) v(iref) i(vcc)
tran 20p 2u 0 20p
let out_error = abs(v(out) - $out_op)
meas tran out_error_end find out_error at=2u
meas tran settle_at when out_error=5m cross=last
* a run that ends outside the band has not settled, and reads as the whole run
if out_error_end > 5m
  let settle_ns = 2000
else
  let settle_ns = (settle_at - 20n) / 1n
end
let supply_power = -v(vcc) * i(vcc) + v(iref) * 100u
meas tran power_w avg supply_power from=1.9u to=2u
let power_mw = 1000 * power_w
meas tran in_end find v(in) at=2u
let in_error_mv = 1000 * (in_end - $in_op)
print settle_ns power_mw in_error_mv
.endc
.end
