signoff sim tests/cases/crossings/config.toml ac step --corner hbt_slow_hot --at lbond=0.6e-9,1.0e-9 -j 1 --out runs/response
