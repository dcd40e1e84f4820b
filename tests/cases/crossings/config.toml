include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "hbt_slow_hot"
process = "ss"
vdd = 2.25
temp = 125
res = "bcs"
cap = "bcs"
hbt = "wcs"
