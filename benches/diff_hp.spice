* Biessa_diff high-pass bench: the offset loop's lower corner, small signal

.include benches/diff_chain.spice

VCC vcc 0 {vdd}
IREF 0 iref 100u
Vpdref pdref 0 0.25
Ipd pdref pd dc 0 ac 1

.control
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op

ac dec 50 100 1e9
let vdiff = v(outp) - v(outm)
set wr_singlescale
set wr_vecnames
wrdata hp.txt vdiff
.endc
.end
