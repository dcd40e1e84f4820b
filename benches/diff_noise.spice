* Biessa_diff noise bench: input-referred noise current averaged to 7 GHz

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

* the sweep runs past 7 GHz so that the average has its last point
noise v(outp, outm) Ipd dec 100 1e6 8e9
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
