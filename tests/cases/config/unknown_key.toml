# utsig.toml with a misspelt key, corners for corner (test input for src/config.rs)
kit = "$PDK_ROOT/sky130A"
corners = "tt"
cells = ["sky130_fd_sc_hd__clkbuf_4"]
seed_base = 20261219

[transient.nominal]
max_step_ps = 5
reltol = 1e-4
[transient.sensitivity]
max_step_ps = 5
reltol = 1e-4
[transient.monte_carlo]
max_step_ps = 5
reltol = 1e-4
