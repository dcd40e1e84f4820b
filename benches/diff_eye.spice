* Biessa_diff eye bench: 127-bit PRBS at 10 Gb/s, 0 and 100 uA, two pattern periods

.include benches/diff_chain.spice
.include benches/prbs7_unit_mean.spice
.param amp=100u

VCC vcc 0 {vdd}
IREF 0 iref 100u
Vpdref pdref 0 0.25

* The pattern's .op value is its average, so the offset loop starts settled.
Xunit 0 unit prbs7_unit_mean
Runit unit 0 1
Bpattern pdref pd i = {amp} * v(unit)

.control
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op
echo "op_in_v = $&v(in)"

save v(outp) v(outm)
tran 2p 26.5n 0 2p
let vdiff = v(outp) - v(outm)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vdiff
.endc
.end
