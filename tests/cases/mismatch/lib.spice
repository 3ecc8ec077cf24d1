* Sections read by the mismatch reader tests (src/kit/mismatch.rs)
.lib good
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include globals.spice
.include devices.spice
.endl good

.lib off
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include globals.spice
.include devices.spice
.endl off

.lib missing
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include globals_missing.spice
.include devices.spice
.endl missing

.lib token
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include token.spice
.include devices.spice
.endl token

.lib brace
.param MC_MM_SWITCH=1
.include brace.spice
.endl brace

.lib draws
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=1
.include draws.spice
.endl draws

.lib nofile
.include nosuchfile.spice
.endl nofile
