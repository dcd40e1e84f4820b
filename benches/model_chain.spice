* Biessa model chain: the fitted Verilog-A model between the bondwire and the LA input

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

ac dec 100 1e6 40e9
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(out)

noise v(out) Ipd dec 100 1e6 8e9
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
