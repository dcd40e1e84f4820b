* Biessa model blocks: IN driven by a current source, OUT into the LA input

.include spice/biessa.spice
.include benches/la_load.spice

Xdut in out iref vcc 0 biessa
Xla out vla 0 la_load
VCC vcc 0 {vdd}
VLA vla 0 {vdd}
IREF 0 iref 100u
RIREF iref 0 1meg
Iin 0 in dc 0 ac 1
Iout 0 out dc 0 ac 0

.control
op
echo "vin_dc = $&v(in)"
echo "vout_dc = $&v(out)"
echo "i_supply = $&i(vcc)"
set wr_singlescale
set wr_vecnames

* input current up to 1 mA, for the output's swing
dc Iin 0 1m 10u
wrdata transfer.txt v(out) v(in)

ac dec 50 1e7 40e9
wrdata blocks.txt v(in) v(out)

* output resistance, with the input held dark
alter Iin ac = 0
alter Iout ac = 1
ac dec 10 1e7 1e9
wrdata output.txt v(out)
.endc
.end
