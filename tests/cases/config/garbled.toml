# utsig.toml cut off inside the cell list (test input for src/config.rs)
kit = "$PDK_ROOT/sky130A"
corner = "tt"
cells = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd