* Biessa_diff ac bench: differential transimpedance and bandwidth, small signal

.include benches/diff_chain.spice

VCC vcc 0 {vdd}
IREF 0 iref 100u
Vpdref pdref 0 0.25
Ipd pdref pd dc 0 ac 1

.control
* shunt return at the run's own .op level of IN
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op

ac dec 100 1e6 40e9
let vdiff = v(outp) - v(outm)
set wr_singlescale
set wr_vecnames
wrdata ac.txt vdiff
.endc
.end
