* Biessa levels bench: DC level of every node of the level table, supply current and Vce

* This is the template of build/benches/levels.spice, which measure/levels_deck.py
* writes with a Vce line for every npn13G2 of the cells.
.include benches/chain.spice

VCC vcc 0 {vdd}
IREF 0 iref 100u
Vpdref pdref 0 0.25
Ipd pdref pd dc 0

* the run's own temperature, printed beside the supply
Btemp tempc 0 v=temper

.control
* shunt return at the run's own .op level of IN, dark input
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op

* conditions
let vdd_v = v(vcc)
let temp_c = v(tempc)
print vdd_v temp_c

* levels of the table, inside the core by the extraction's net names
let in_v = v(in)
let cb_emitter_v = v(xdut.xcore.xinput_e)
let x_v = v(xdut.xcore.x)
let follower_v = v(xdut.xcore.xgain_f)
let n_v = v(xdut.n)
let vtop_v = v(xdut.vtop)
let pair_signal_v = v(xdut.xdriver.e1)
let pair_reference_v = v(xdut.xdriver.e2)
let collector_signal_v = v(xdut.xdriver.d1)
let collector_reference_v = v(xdut.xdriver.d2)
let out_v = v(out)
print in_v cb_emitter_v x_v follower_v n_v vtop_v
print pair_signal_v pair_reference_v collector_signal_v collector_reference_v out_v

* bias outputs
let vbcb_v = v(xdut.vbcb)
let vbcas_v = v(xdut.vbcas)
let vcor_v = v(xdut.vcor)
let vref_v = v(xdut.vref)
let vtail_v = v(xdut.vtail)
print vbcb_v vbcas_v vcor_v vref_v vtail_v

* VCC alone, since IREF is the bench's fixed 100 uA
let supply_ma = -1000 * i(vcc)
print supply_ma

* @levels vce@
.endc
.end
