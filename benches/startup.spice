* Biessa start-up bench: supply and IREF ramp together, settling of OUT and power

.include benches/chain.spice
.param ramp=20n

VCC vcc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IREF 0 iref dc 100u pwl(0 0 {ramp} 100u)
Vpdref pdref 0 0.25
Ipd pdref pd dc 0
* carries the ramp time into the control block
Vramp ramp_time 0 {ramp}

.control
* full-supply .op: the levels to settle to, and the shunt return held at IN's level
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op
set out_op = "$&v(out)"
set in_op = "$&v(in)"

* The run lasts 1.98 us past the ramp's end (2 us at the usual 20 ns ramp), and the
* step limit follows the ramp, so a slow ramp does not take 100 ps steps throughout.
set ramp_end = "$&v(ramp_time)"
let tran_stop = $ramp_end + 1.98u
let tran_step = $ramp_end / 200
let average_from = tran_stop - 100n
set tran_stop = "$&tran_stop"
set tran_step = "$&tran_step"
set average_from = "$&average_from"

save v(out) v(in) v(vcc) v(iref) i(vcc) v(xdut.n)
tran $tran_step $tran_stop 0 $tran_step
let out_error = abs(v(out) - $out_op)
meas tran out_error_end find out_error at=$tran_stop
meas tran settle_at when out_error=5m cross=last
* a run that ends outside the band has not settled, and reads as the whole run
if out_error_end > 5m
  let settle_ns = $tran_stop / 1n
else
  let settle_ns = (settle_at - $ramp_end) / 1n
end
let supply_power = -v(vcc) * i(vcc) + v(iref) * 100u
meas tran power_w avg supply_power from=$average_from to=$tran_stop
let power_mw = 1000 * power_w
meas tran in_end find v(in) at=$tran_stop
let in_error_mv = 1000 * (in_end - $in_op)
* N, the gain stage's output, through the ramp
meas tran n_peak_v max v(xdut.n)
meas tran n_end_v find v(xdut.n) at=$tran_stop
print settle_ns power_mw in_error_mv n_peak_v
.endc
.end
