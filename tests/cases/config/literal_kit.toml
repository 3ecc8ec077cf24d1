# utsig.toml naming the kit without an environment variable (test input for src/config.rs)
kit = "/opt/pdk/sky130A"
corner = "tt"
cells = ["sky130_fd_sc_hd__sdfxtp_1"]
seed_base = 20261219
jobs = 1

[transient.nominal]
max_step_ps = 5
reltol = 1e-4
[transient.sensitivity]
max_step_ps = 5
reltol = 1e-4
[transient.monte_carlo]
max_step_ps = 5
reltol = 1e-4
