* template
.control
* @vce probes@
op
let vce_window = 1
* @vce maxima@
.endc
.end
