* Biessa records noise: output noise of the fitted model chain, 1 MHz to past 40 GHz

* The script that runs this deck appends the .model card of biessa_fit.
.include benches/photodiode.spice
.include benches/la_load.spice
.param lbond=0.8n

Nbiessa in out vcc 0 biessa_fit
Xpd in pd pdref photodiode
Xla out vla 0 la_load

VCC vcc 0 {vdd}
VLA vla 0 {vdd}
Vpdref pdref 0 0.25
Ipd pdref pd dc 0 ac 1

.control
op
alter vpdref dc = v(in)
op

noise v(out) Ipd dec 100 1e6 50e9
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
