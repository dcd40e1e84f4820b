* RC case, resistor corner with a low mismatch draw
.lib tests/cases/mismatch_models_low.lib res_wcs_mismatch
.temp 27
.param vdd=2.25
