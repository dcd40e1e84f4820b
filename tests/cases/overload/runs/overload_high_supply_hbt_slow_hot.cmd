signoff sim tests/cases/crossings/config.toml overload --corner hbt_slow_hot --at vdd=2.75 --at burst=400e-6,600e-6,1000e-6 -j 1 --out runs/overload_high_supply_hbt_slow_hot
