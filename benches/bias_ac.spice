* bias_net ac bench: the impedance that VBCB shows the CB's base

Xbias iref vbcb vbcas vcor vtop vref vtail vsink vcc 0 bias_net

VCC vcc 0 {vdd}
IREF 0 iref 100u
RIREF iref 0 1meg

* the core's and the driver's base currents on each output, as drawn at tt
ILBCB vbcb 0 1.2u
ILBCAS vbcas 0 4.5u
ILCOR vcor 0 0.6u
ILTOP vtop 0 9.3u
ILREF vref 0 3.1u
ILTAIL vtail 0 8.1u

* 1 A of ac into VBCB, so that v(vbcb) reads in Ohm
IAC 0 vbcb dc 0 ac 1

.control
op
let vbcb_v = v(vbcb)
let vcc_ma = -i(vcc) * 1000
print vbcb_v vcc_ma

ac dec 50 1e6 20e9
meas ac vbcb_z_100mhz_ohm find vm(vbcb) at=100e6
meas ac vbcb_z_ohm find vm(vbcb) at=7e9
.endc
.end
