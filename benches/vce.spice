* Biessa vce bench: highest npn13G2 collector-emitter voltage of the IP

* This is the template of build/benches/vce.spice, which measure/vce_deck.py
* writes with a probe for every npn13G2 of the cells, and of diff_vce.spice, which
* has biessa_diff's chain in place of benches/chain.spice.
.include benches/chain.spice
.include benches/prbs5_300u.spice
.param iref_at=0 pattern_at=300n

VCC vcc 0 dc {vdd} pwl(0 0 20n {vdd})
IREF 0 iref dc 100u pwl(0 0 {iref_at + 1n} 0 {iref_at + 20n} 100u)
Vpdref pdref 0 0.25
Xpattern pdref pd prbs5_300u start={pattern_at}

.control
* @vce probes@

* full supply, dark
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op
set in_op = "$&v(in)"
let vce_window = 1
* @vce maxima@
set op_max = "$&vce_worst"
set op_device = "$&vce_worst_index"

* supply and IREF ramp together, then the largest input, 300 uA peak, from 300 ns.
* The step limit is half a bit, and the pattern's corners are breakpoints. Against
* 10 and 20 ps limits each maximum reads between 0.6 mV lower and 15 mV higher,
* because coarse steps overshoot the ramp's peaks.
save $vce_nets
tran 50p 310n 0 50p
let vce_window = time ge 0
* @vce maxima@
set ramp_max = "$&vce_worst"
set ramp_device = "$&vce_worst_index"
* the largest input alone, after the bias has settled
let vce_window = time ge 290n
* @vce maxima@
set input_max_v = "$&vce_worst"
set input_device = "$&vce_worst_index"

* IREF absent at full supply
alter iref dc = 0
op
let vce_window = 1
* @vce maxima@
set noiref_op_max = "$&vce_worst"

* supply ramp with IREF absent, then IREF 1 us after VCC, no input
alterparam iref_at = 1u
alterparam pattern_at = 2u
reset
alter vpdref dc = $in_op
save $vce_nets
tran 100p 1.2u 0 100p
let vce_window = time lt 1u
* @vce maxima@
set noiref_ramp_max = "$&vce_worst"
set noiref_device = "$&vce_worst_index"
let vce_window = time ge 1u
* @vce maxima@
set iref_late_max_v = "$&vce_worst"
set iref_late_device = "$&vce_worst_index"

echo "op_max_v = $op_max"
echo "ramp_max_v = $ramp_max"
echo "noiref_op_max_v = $noiref_op_max"
echo "noiref_ramp_max_v = $noiref_ramp_max"
echo "input_max_v = $input_max_v"
echo "worst devices: op $op_device, ramp $ramp_device, input $input_device, IREF absent $noiref_device, IREF late $iref_late_device"
let max_v = $op_max
if $ramp_max > $op_max
  let max_v = $ramp_max
end
let noiref_max_v = $noiref_op_max
if $noiref_ramp_max > $noiref_op_max
  let noiref_max_v = $noiref_ramp_max
end
print max_v noiref_max_v
echo "iref_late_max_v = $iref_late_max_v"
.endc
.end
