* Biessa_diff high-pass bench: the closed offset loop's lower corner from a small step of photocurrent

* ngspice's .ac gives the npn13G2's self-heating the wrong sign below its thermal
* corner (about 30 MHz), which misstates the stages' gain and so the loop's, so the
* corner is read in a transient. The .ac response at the same photocurrent is written
* beside it.
.include benches/diff_chain.spice
.param idc=10u istep=0.05u tstep=100n

VCC vcc 0 {vdd}
IREF 0 iref 100u
Vpdref pdref 0 0.25
Ipd pdref pd dc {idc} ac 1 pwl(0 {idc} {tstep} {idc} {tstep + 0.1n} {idc + istep})

.control
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op

set wr_singlescale
set wr_vecnames
ac dec 50 100 1e9
let vdiff = v(outp) - v(outm)
wrdata hp_ac.txt vdiff

* The .op at idc holds the loop settled. A 2 ns step limit resolves the stages'
* thermal rise, which is over long before the decay is read.
save v(outp) v(outm)
tran 2n 12u 0 2n
let vdiff = v(outp) - v(outm)
wrdata hp.txt vdiff
.endc
.end
