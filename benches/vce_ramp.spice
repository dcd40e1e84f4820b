* Biessa supply-ramp vce bench: highest npn13G2 Vce as VCC and IREF ramp together

* This is the template of build/benches/vce_ramp.spice and diff_vce_ramp.spice, which
* measure/vce_deck.py writes with a probe for every npn13G2 of the cells. The rows
* sweep ramp from 20 ns to microseconds.
.include benches/chain.spice
.param ramp=20n

VCC vcc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IREF 0 iref dc 100u pwl(0 0 {ramp} 100u)
Vpdref pdref 0 0.25
Ipd pdref pd dc 0
Vramp ramp_time 0 {ramp}

.control
* @vce probes@

* the shunt return held at IN's full-supply level, dark
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op

* The run lasts 1 us past the ramp's end. The step limit is a 400th of the ramp, at
* most 1 ns, because coarse steps overshoot the ramp's peaks.
set ramp_end = "$&v(ramp_time)"
let tran_stop = $ramp_end + 1u
let tran_step = $ramp_end / 400
if tran_step > 1n
  let tran_step = 1n
end
set tran_stop = "$&tran_stop"
set tran_step = "$&tran_step"

save $vce_nets
tran $tran_step $tran_stop 0 $tran_step
let vce_window = time ge 0
* @vce maxima@
set ramp_max = "$&vce_worst"
set ramp_device = "$&vce_worst_index"
echo "ramp_s = $ramp_end"
echo "max_v = $ramp_max"
echo "worst device: $ramp_device"
.endc
.end
