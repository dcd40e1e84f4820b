kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[spec]]
name = "zt_100mhz"
figure = "ac.zt_dbohm"
min = 58
unit = "dBOhm"

[[spec]]
name = "bw"
figure = "ac.bw_ghz"
min = 6.0
unit = "GHz"

[[spec]]
name = "bw_stretch"
figure = "ac.bw_ghz"
min = 7.5
unit = "GHz"
stretch = true

[[spec]]
name = "gd_var"
figure = "ac.gd_var_ps"
max = 20
unit = "ps"

[[spec]]
name = "noise"
figure = "noise.in_avg_pa"
max = 25
unit = "pA/rtHz"

[[spec]]
name = "vce_max"
figure = "vce.max_v"
max = 1.5
unit = "V"

[[spec]]
name = "power"
figure = "startup.power_mw"
max = 40
unit = "mW"
corners = ["tt"]

[[spec]]
name = "overshoot"
figure = "step.overshoot_pct"
max = 5
unit = "%"

[[spec]]
name = "ringing"
figure = "step.ringing_pct"
max = 1
unit = "%"

[[spec]]
name = "startup"
figure = "startup.settle_ns"
max = 500
unit = "ns"
