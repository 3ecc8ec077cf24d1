# utsig.toml asking for far more workers than any machine has cores (test input for src/config.rs)
kit = "$PDK_ROOT/sky130A"
corner = "tt"
cells = ["sky130_fd_sc_hd__clkbuf_4"]
seed_base = 20261219
jobs = 100000000000

[transient.nominal]
max_step_ps = 5
reltol = 1e-4
[transient.sensitivity]
max_step_ps = 5
reltol = 1e-4
[transient.monte_carlo]
max_step_ps = 5
reltol = 1e-4
