* Biessa eye bench: 127-bit PRBS at 10 Gb/s, 0 and 100 uA, two pattern periods

.include benches/chain.spice
.include benches/prbs7_100u.spice

VCC vcc 0 {vdd}
IREF 0 iref 100u
Vpdref pdref 0 0.25
Xpattern pdref pd prbs7_100u

.control
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)

save v(out)
tran 1p 26.5n 0 1p
set wr_singlescale
set wr_vecnames
wrdata eye.txt v(out)
.endc
.end
