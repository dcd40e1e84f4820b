* Biessa noise split bench: integrated output noise of every device, and the input-referred spectrum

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

* the spectrum as in the noise bench, past 7 GHz so that the average has its last point
noise v(out) Ipd dec 100 1e6 8e9
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum

* A linear sweep ends exactly on 7 GHz, so the devices' integrated output noise
* covers the band of the average. ngspice keeps every device's own figures only
* when a summary interval is given, and one longer than the sweep prints none.
noise v(out) Ipd lin 7000 1e6 7e9 100000
print all > noise_total.txt
.endc
.end
