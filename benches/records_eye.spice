* Biessa records eye: the fitted model plays two periods of a 1023-bit PRBS, 0 and 100 uA

* The script that runs this deck appends the .model card of biessa_fit, the pattern
* subcircuit prbs10_100u and the noise parameters. Noise is an estimate: the model's
* en_white, in_white, in_lf and in_lf2 as seeded Gaussian sources held for noise_step,
* in_lf and in_lf2 through an RC each with its corner at f_lf or f_lf2, all zero in the
* noiseless run.
.include benches/photodiode.spice
.include benches/la_load.spice
.param lbond=0.8n noise_step=5p sigma_en=0 sigma_in=0 sigma_lf=0 f_lf=30meg
+ sigma_lf2=0 f_lf2=100meg

Xpd wire pd pdref photodiode
Ven wire in dc 0 trrandom(2 {noise_step} 0 {sigma_en})
Nbiessa in out vcc 0 biessa_fit
Xla out vla 0 la_load

* in_white drives IN through a 1 S transconductance, because ngspice-45 stops drawing
* a trrandom current source that shares the deck with a trrandom voltage source
Vshunt shunt 0 dc 0 trrandom(2 {noise_step} 0 {sigma_in})
Gshunt in 0 shunt 0 1

* in_lf, low-passed at f_lf
Vlf lf_drive 0 dc 0 trrandom(2 {noise_step} 0 {sigma_lf})
Rlf lf_drive lf 1k
Clf lf 0 {1 / (2 * 3.14159265 * 1k * f_lf)}
Glf in 0 lf 0 1

* in_lf2, low-passed at f_lf2
Vlf2 lf2_drive 0 dc 0 trrandom(2 {noise_step} 0 {sigma_lf2})
Rlf2 lf2_drive lf2 1k
Clf2 lf2 0 {1 / (2 * 3.14159265 * 1k * f_lf2)}
Glf2 in 0 lf2 0 1

VCC vcc 0 {vdd}
VLA vla 0 {vdd}
Vpdref pdref 0 0.25
Xpattern pdref pd prbs10_100u

.control
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)

save v(out)
tran 1p 206.1n 0 1p
set wr_singlescale
set wr_vecnames
wrdata eye.txt v(out)
.endc
.end
