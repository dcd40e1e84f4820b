* load resistor of the RC mismatch case, 10 % lower with mismatch
.lib res_wcs
.param rload=1k
.endl res_wcs

.lib res_wcs_mismatch
.param rload=0.9k
.endl res_wcs_mismatch
