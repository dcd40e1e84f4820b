* la_stage ac bench: the first stage from the driver's collectors, loaded by the second and third

.include benches/decision_input.spice

Xbias iref vbcb vbcas vcor vtop vref vtail vsink vcc 0 bias_net
X1 inp inm vsink p1 m1 vccs 0 la_stage
X2 p1 m1 vsink p2 m2 vcc 0 la_stage
X3 p2 m2 vsink p3 m3 vcc 0 la_stage
Xdec p3 m3 vcc 0 decision_input

* the first stage on a supply source of its own, for its current
VCCS vccs 0 {vdd}
VCC vcc 0 {vdd}
IREF 0 iref 100u
RIREF iref 0 1meg

* The driver's collectors: 140 Ohm each from 0.28 V under VCC. vdiff sets the DC
* input of the limited state.
.param vdiff=0
VLEVEL level vcc dc -0.28
VDP dp level dc {vdiff / 2} ac 0.5
VDM dm level dc {-vdiff / 2} ac 0.5 180
RDP dp inp 140
RDM dm inm 140

.control
op
let stage_ma = -i(vccs) * 1000
let in_v = v(inp)
let out_v = v(p1)
let tail_v = v(x1.e)
let sink_c_v = v(x1.t)
let sink_e_v = v(x1.s)
let vtail_v = v(vtail)
print stage_ma in_v out_v tail_v sink_c_v sink_e_v vtail_v

* Vce of the nine devices of the three stages, at DC and limited either way. Every op
* makes a new plot, so the running maxima are kept as variables.
set vce_dc = 0
set vce_dc_low = 0
set vce_lim = 0
set vce_lim_device = none
set swing_se = 0
set limited_v = 0
set vbc_fwd = 0
foreach state 0 0.4 -0.4
  alterparam vdiff = $state
  reset
  op
  let vce_1_q1 = v(m1) - v(x1.e)
  let vce_1_q2 = v(p1) - v(x1.e)
  let vce_1_q3 = v(x1.t) - v(x1.s)
  let vce_2_q1 = v(m2) - v(x2.e)
  let vce_2_q2 = v(p2) - v(x2.e)
  let vce_2_q3 = v(x2.t) - v(x2.s)
  let vce_3_q1 = v(m3) - v(x3.e)
  let vce_3_q2 = v(p3) - v(x3.e)
  let vce_3_q3 = v(x3.t) - v(x3.s)
  let highest = 0
  let lowest = 10
  foreach device vce_1_q1 vce_1_q2 vce_1_q3 vce_2_q1 vce_2_q2 vce_2_q3 vce_3_q1 vce_3_q2 vce_3_q3
    if $device > highest
      let highest = $device
      set highest_device = $device
    end
    if $device < lowest
      let lowest = $device
      set lowest_device = $device
    end
  end
  echo "state $state: Vce from $&lowest on $lowest_device to $&highest on $highest_device"
  if $state = 0
    set vce_dc = "$&highest"
    set vce_dc_low = "$&lowest"
  else
    let previous = $vce_lim
    if highest > previous
      set vce_lim = "$&highest"
      set vce_lim_device = $highest_device
    end
    if $state > 0
      let out_now = v(p3) - v(m3)
      set limited_v = "$&out_now"
    end
    * the second stage's conducting base sits at the first stage's high output
    let swing_now = abs(v(p2) - v(m2))
    let previous = $swing_se
    if swing_now > previous
      set swing_se = "$&swing_now"
    end
    let vbc_now = v(p1) - v(m2)
    let vbc_other = v(m1) - v(p2)
    if vbc_other > vbc_now
      let vbc_now = vbc_other
    end
    let previous = $vbc_fwd
    if vbc_now > previous
      set vbc_fwd = "$&vbc_now"
    end
  end
end
echo "vce_dc = $vce_dc"
echo "vce_dc_low = $vce_dc_low"
echo "vce_lim = $vce_lim"
echo "highest limited Vce on $vce_lim_device"
echo "swing_se = $swing_se"
echo "limited_v = $limited_v"
echo "vbc_fwd = $vbc_fwd"

alterparam vdiff = 0
reset
ac dec 100 1e8 200e9
let stage_db = db((v(p1) - v(m1)) / (v(inp) - v(inm)))
let source_db = db(v(p1) - v(m1))
meas ac gain_db find stage_db at=1e9
let gain = 10^(gain_db / 20)
let stage_target = gain_db - 3
meas ac stage_bw when stage_db = stage_target fall=1
let bw_ghz = stage_bw / 1e9
meas ac source_gain_db find source_db at=1e9
let source_target = source_gain_db - 3
meas ac source_bw when source_db = source_target fall=1
let source_bw_ghz = source_bw / 1e9
meas ac peak_db max stage_db
let peaking_db = peak_db - gain_db
print gain gain_db bw_ghz source_bw_ghz peaking_db
.endc
.end
