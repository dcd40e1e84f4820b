signoff sim tests/cases/crossings/config.toml startup_vce --corner tt --at ramp=10e-6 -j 1 --out runs/ramp
