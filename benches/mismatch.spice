* Biessa mismatch bench: bandwidth and dark output level of one sample

.include benches/chain.spice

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
echo "vout_dc = $&v(out)"
ac dec 100 1e6 40e9
wrdata ac.txt v(out)
.endc
.end
