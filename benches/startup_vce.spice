* Biessa start-up bench with Vce probes: settling of OUT and the highest npn13G2 Vce through the ramp

* This is the template of build/benches/startup_vce.spice, which measure/vce_deck.py
* writes with a probe for every npn13G2 of the cells. Its stimulus and settling
* measure are those of benches/startup.spice.
.include benches/chain.spice
.param ramp=20n

VCC vcc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IREF 0 iref dc 100u pwl(0 0 {ramp} 100u)
Vpdref pdref 0 0.25
Ipd pdref pd dc 0
Vramp ramp_time 0 {ramp}

.control
* @vce probes@

op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op
set out_op = "$&v(out)"
set ramp_end = "$&v(ramp_time)"
let tran_stop = $ramp_end + 1.98u
let tran_step = $ramp_end / 1000
let average_from = tran_stop - 100n
set tran_stop = "$&tran_stop"
set tran_step = "$&tran_step"
set average_from = "$&average_from"

save v(out) v(vcc) v(iref) i(vcc) $vce_nets
tran $tran_step $tran_stop 0 $tran_step
let out_error = abs(v(out) - $out_op)
meas tran out_error_end find out_error at=$tran_stop
meas tran settle_at when out_error=5m cross=last
if out_error_end > 5m
  let settle_ns = $tran_stop / 1n
else
  let settle_ns = (settle_at - $ramp_end) / 1n
end
let supply_power = -v(vcc) * i(vcc) + v(iref) * 100u
meas tran power_w avg supply_power from=$average_from to=$tran_stop
let power_mw = 1000 * power_w

* from the start of the ramp to the end of the run
let vce_window = time ge 0
* @vce maxima@
set ramp_max = "$&vce_worst"
set ramp_device = "$&vce_worst_index"
echo "ramp_vce_max_v = $ramp_max"
echo "worst device: $ramp_device"
print settle_ns power_mw
.endc
.end
