* Biessa_diff DC bench: output offset, VR and power at a DC photocurrent

.include benches/diff_chain.spice
.param idc=0

VCC vcc 0 {vdd}
IREF 0 iref 100u
Vpdref pdref 0 0.25
Ipd pdref pd dc {idc}

.control
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op
let offset_mv = 1000 * (v(outp) - v(outm))
let vr_shift_mv = 1000 * (v(xdut.vr) - v(xdut.vref))
let n_v = v(xdut.n)
let power_mw = 1000 * (-v(vcc) * i(vcc) + v(iref) * 100u)
print offset_mv vr_shift_mv n_v power_mw
.endc
.end
