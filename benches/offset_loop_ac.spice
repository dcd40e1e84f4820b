* Biessa differential mode: offset loop gain, high-pass corner and VR tracking

* The forward path is a stand-in for diff_driver and the three limiting stages:
* SP - SM = -50 (N - VR) with a 7 GHz pole and a tanh limit of 0.3 V a side
* around VCC - 0.15 V, behind 60 Ohm. VREF and VTAIL come from bias_net.
Xbias iref vbcb vbcas vcor vtop vref vtail vsink vcc 0 bias_net
Xloop sp sm vref tian_out vtail vccloop 0 offset_loop
Vloop vcc vccloop 0

VCC vcc 0 {vdd}
IREF 0 iref 100u
RIREF iref 0 1meg
Vn n 0 dc 1.7 ac 0

Bfw fw 0 v = -50 * (v(n) - v(tian_in))
Rfw fw fwp 1k
Cfw fwp 0 22.7f
Bsp spo 0 v = v(vcc) - 0.15 + 0.3 * tanh(v(fwp) / 0.6)
Bsm smo 0 v = v(vcc) - 0.15 - 0.3 * tanh(v(fwp) / 0.6)
Rsp spo sp 60
Rsm smo sm 60

* driver base on VR, about 30 kOhm and 30 fF; the 1 F keeps DC out of it
Rin tian_in inb 30k
Cblk inb 0 1
Cin tian_in 0 30f

* Tian probe between the loop's VR and the driver's base
Vtian tian_in tian_out dc 0 ac 1
Itian 0 tian_in dc 0 ac 0

.control
* dark N sits at VREF, where the loop draws no current
op
alter vn dc = v(vref)
op
alter vn dc = v(vref)
op
let vr0 = v(tian_out)
set vr0 = "$&vr0"
let n0 = v(n)
set n0 = "$&n0"
let nlow = v(n) - 0.2
let nrange = v(n) - 0.3
set nrange_low = "$&nrange"
let nrange = v(n) + 0.3
set nrange_high = "$&nrange"
echo "dark: n = $n0 vr = $vr0"
print v(vref) v(sp)-v(sm) i(vloop)

* N lowered by 0.2 V, as by 150 uA of average photocurrent
alter vn dc = nlow
op
let vr_shift = v(tian_out) - $vr0
let offset = v(sp) - v(sm)
print vr_shift offset

* the ends of the range
alter vn dc = $nrange_low
op
let vr_shift_low = v(tian_out) - $vr0
let offset_low = v(sp) - v(sm)
print vr_shift_low offset_low
alter vn dc = $nrange_high
op
let vr_shift_high = v(tian_out) - $vr0
let offset_high = v(sp) - v(sm)
print vr_shift_high offset_high

alter vn dc = $n0
op
set wr_singlescale
set wr_vecnames
save v(tian_out) v(tian_in) i(vtian) v(sp) v(sm)
ac dec 20 0.01 1e10
wrdata loop_voltage.txt v(tian_out) v(tian_in) i(vtian)

alter vtian ac = 0
alter itian ac = 1
ac dec 20 0.01 1e10
wrdata loop_current.txt v(tian_out) v(tian_in) i(vtian)

* closed loop from N to SP - SM, probe shorted
alter itian ac = 0
alter vn ac = 1
ac dec 40 100 1e9
let closed_db = db(v(sp) - v(sm))
meas ac mid_db find closed_db at=1e8
let edge = mid_db - 3
set edge = "$&edge"
meas ac hp_corner_hz when closed_db=$edge rise=1
.endc
.end
