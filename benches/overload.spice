* Biessa overload bench: a 127-bit PRBS burst past the largest input, then 100 uA

* This is the template of build/benches/overload.spice, which measure/vce_deck.py
* writes with a probe for every npn13G2 of the cells.
.include benches/chain.spice
.include benches/prbs7_unit.spice
.include benches/prbs7_100u.spice
.param burst=600u

VCC vcc 0 {vdd}
IREF 0 iref 100u
Vpdref pdref 0 0.25

* burst of {burst} pp from 1 ns to 13.7 ns
* The PRBS period ends on seven ones and a PWL holds its last value, so the
* burst is gated off at its last bit boundary with the source's own edge.
Xunit 0 unit prbs7_unit
* The burst's edges are rounded by 4 ps of RC, because without it some 1 mA runs
* stopped at an edge with 'timestep too small'.
Runit unit 0 1
Cunit unit 0 4p
Vgate gate 0 pwl(0 1 13.67917n 1 13.72083n 0)
Bburst pdref pd i = {burst} * v(unit) * v(gate)

* two periods of the 100 uA pattern right after the burst
Xpattern pdref pd prbs7_100u start=12.7n

.control
* @vce probes@

op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)

save v(out) $vce_nets
tran 1p 39.2n 0 1p
let vce_window = time ge 0
* @vce maxima@
echo "vce_max_v = $&vce_worst"
echo "vce_device = $&vce_worst_index"
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(out)
.endc
.end
