# utsig.toml with every key (test input for src/config.rs)
kit = "$PDK_ROOT/sky130A"        # the kit; $PDK_ROOT is expanded from the environment
corner = "tt"                    # the only corner now
cells = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_2"]
seed_base = 20261219             # Monte Carlo seeds are seed_base + sample index
jobs = 2                         # worker processes; 0 means the machine's cores
build = "build"                  # the output folder, relative to the root

[transient.nominal]
max_step_ps = 5
reltol = 1e-4
[transient.sensitivity]
max_step_ps = 5
reltol = 1e-4
[transient.monte_carlo]
max_step_ps = 5
reltol = 1e-4
