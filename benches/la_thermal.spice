* la_stage's pair device alone: the sign of its self-heating in .dc against .ac

* One Nx=3 npn13G2, as in la_stage, on 200 Ohm at about 2.7 mA, its half of the tail. The
* .dc slope includes the settled thermal network, and .ac should agree with it at
* 1 kHz; a lower .ac figure there shows .ac's wrong sign for that network.
.param vbias=0.9
VCC vcc 0 {vdd}
VB b 0 dc {vbias} ac 1
RL vcc c 200
XQ c b 0 0 npn13G2 Nx=3

.control
* base voltage for 2.7 mA, found in eight steps of VT ln; every op makes a new plot,
* so the base voltage is carried as a variable
op
set vbe = "$&v(b)"
repeat 8
  let next = $vbe + 0.02585 * ln(2.7e-3 * 200 / (v(vcc) - v(c)))
  set vbe = "$&next"
  alter vb dc = $vbe
  op
end
let bias_ma = 1000 * (v(vcc) - v(c)) / 200
set bias_ma = "$&bias_ma"

* settled slope over +-1 mV
let low = $vbe - 1m
let high = $vbe + 1m
dc vb $&low $&high 1m
let dc_slope = (v(c)[0] - v(c)[2]) / 2m
set dc_slope = "$&dc_slope"

ac dec 10 1e3 2e9
let gain = mag(v(c))
meas ac ac_1khz find gain at=1e3
meas ac ac_1ghz find gain at=1e9
echo "bias_ma = $bias_ma"
echo "dc_slope = $dc_slope"
print ac_1khz ac_1ghz
.endc
.end
