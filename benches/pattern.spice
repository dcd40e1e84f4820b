* Biessa pattern bench: 31-bit PRBS at 10 Gb/s, 0 and 100 uA, four pattern periods

.include benches/chain.spice
.include benches/prbs5_100u.spice

VCC vcc 0 {vdd}
IREF 0 iref 100u
Vpdref pdref 0 0.25
Xpattern pdref pd prbs5_100u

.control
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)

save v(out)
tran 1p 13.5n 0 1p
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(out)
.endc
.end
