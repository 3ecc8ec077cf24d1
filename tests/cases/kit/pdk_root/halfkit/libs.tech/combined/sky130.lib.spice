* A made-up model library for src/kit/paths.rs tests (no libs.ref/sky130_fd_sc_hd in this kit).
.lib good
.param mismatch_factor=1
.include a.spice
.endl good

.lib broken
.include "missing.spice"
.endl broken

.lib loop
.include loop1.spice
.endl loop

.lib badinner
.lib sub/c.spice nosuchinner
.endl badinner
