signoff sim tests/cases/crossings/config.toml overload --corner tt --at burst=400e-6,600e-6,1000e-6 -j 1 --out runs/overload_tt
