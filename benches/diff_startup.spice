* Biessa_diff start-up bench: supply and IREF ramp together, dark, settling of OUTP - OUTM

.include benches/diff_chain.spice

VCC vcc 0 dc {vdd} pwl(0 0 20n {vdd})
IREF 0 iref dc 100u pwl(0 0 20n 100u)
Vpdref pdref 0 0.25
Ipd pdref pd dc 0

.control
* full-supply .op: the level to settle to, with the shunt return at IN's level
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op
set diff_op = "$&v(outp)"
let diff_level = v(outp) - v(outm)
set diff_op = "$&diff_level"

* The offset loop settles in microseconds, so a 1 ns step limit keeps the run
* near 25,000 points; the ramp's corners are breakpoints.
save v(outp) v(outm) v(xdut.vr) v(xdut.vref)
tran 1n 25u 0 1n
let diff_error = abs(v(outp) - v(outm) - $diff_op)
meas tran diff_error_end find diff_error at=25u
meas tran settle_at when diff_error=20m cross=last
* a run that ends outside the band has not settled, and reads as the whole run
if diff_error_end > 20m
  let settle_us = 25
else
  let settle_us = (settle_at - 20n) / 1u
end
print settle_us
.endc
.end
