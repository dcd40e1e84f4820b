* template that includes the bench chain
.include benches/chain.spice
.control
* @vce probes@
op
let vce_window = 1
* @vce maxima@
.endc
.end
