* RC case with a run parameter, resistor corner with mismatch
.lib tests/cases/mismatch_models.lib res_wcs_mismatch
.temp 27
.param vdd=2.25
.param cload=20f
