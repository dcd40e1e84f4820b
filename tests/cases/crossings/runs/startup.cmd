signoff sim tests/cases/crossings/config.toml startup --corner hbt_slow_hot -j 1 --out runs/startup
