* Biessa thermal tail bench: output drift on a 100 uA photocurrent step held for 100 ns

.include benches/chain.spice

VCC vcc 0 {vdd}
IREF 0 iref 100u
Vpdref pdref 0 0.25
* same 41.7 ps edge as the step bench, from 1 ns
Ipd pdref pd dc 0 pwl(0 0 1n 0 1.0417n 100u 101n 100u)

.control
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)

* the electrical response has settled by 0.5 ns after the edge, what moves after that is thermal
save v(out)
tran 1p 101n 0 10p
meas tran tail_dark avg v(out) from=0.5n to=0.95n
meas tran tail_at_0p5 find v(out) at=1.5n
meas tran tail_at_1 find v(out) at=2n
meas tran tail_at_10 find v(out) at=11n
meas tran tail_at_50 find v(out) at=51n
meas tran tail_at_100 find v(out) at=101n
let tail_step_mv = 1000 * (tail_at_0p5 - tail_dark)
let drift_1ns_pct = 100 * (tail_at_1 - tail_at_0p5) / (tail_at_0p5 - tail_dark)
let drift_10ns_pct = 100 * (tail_at_10 - tail_at_0p5) / (tail_at_0p5 - tail_dark)
let drift_50ns_pct = 100 * (tail_at_50 - tail_at_0p5) / (tail_at_0p5 - tail_dark)
let drift_100ns_pct = 100 * (tail_at_100 - tail_at_0p5) / (tail_at_0p5 - tail_dark)
let drift_50ns_mv = 1000 * (tail_at_50 - tail_at_0p5)
print tail_step_mv drift_1ns_pct drift_10ns_pct drift_50ns_pct drift_100ns_pct drift_50ns_mv
.endc
.end
