* load resistor of the RC mismatch case, 10 % higher with mismatch
.lib res_wcs
.param rload=1k
.endl res_wcs

.lib res_wcs_mismatch
.param rload=1.1k
.endl res_wcs_mismatch
