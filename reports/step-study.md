# Step study

Every run at the four corners of each arc's kit grid (clkbuf_4 A->X; dfrtp_2 CLK->Q and RESET_B->Q, the first side state) is repeated at each setting of the largest time step and reltol: the nominal and each of the cells' transistors at nominal + 1 and - 1 sigma, as the sensitivity path runs them. Each setting is compared with the reference, a 1 ps step at reltol 1e-4.

The CPU time of a run is that of the first 11 sensitivity runs of each cell (the nominal and five devices at the first grid corner) on one worker with the deck loaded and no cache.

A setting passes only if every one of its runs completes, since a failed run is never replaced. Each setting's nominal runs at the corners go first, and a setting that fails one of them is not run further, so its figures are left blank. The noise width is the root mean square, over every device and both steps, of how far D(step) - D0 lies from the reference's. The sigma share is how far the setting's sigma (with devices under three noise widths screened out) lies from the reference's unscreened sigma, as a share of max(sigma, 5 ps), the worst over late and early, every value and corner. The rule is a share under 1%.

| step ps | reltol | CPU s a run, clkbuf_4 | CPU s a run, dfrtp_2 | failed runs | nominal, worst % | nominal, worst ps | noise width, delay ps | noise width, transition ps | sigma share, worst % | where |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | 1e-4 | 0.354 | 2.004 | 0 of 572 | reference | | | | | |
| 2 | 1e-4 | 0.160 | 0.943 | 0 of 572 | 0.6316 | 0.1380 | 0.0039 | 0.0056 | 0.700 | clkbuf_4 A->X combinational rise_transition at 0.01, 0.0005 |
| 5 | 1e-4 | 0.088 | 0.472 | 0 of 572 | 1.2863 | 0.3921 | 0.0066 | 0.0152 | 1.899 | dfrtp_2 CLK->Q rising_edge rise_transition at 0.01, 0.0005 |
| 10 | 1e-4 | - | - | 2 of 12 | - | - | - | - | - |  |
| 20 | 1e-4 | - | - | 6 of 12 | - | - | - | - | - |  |
| 50 | 1e-4 | - | - | 8 of 12 | - | - | - | - | - |  |
| 10 | 1e-3 | - | - | 2 of 12 | - | - | - | - | - |  |
| 20 | 1e-3 | - | - | 6 of 12 | - | - | - | - | - |  |
| 50 | 1e-3 | - | - | 8 of 12 | - | - | - | - | - |  |

At 10 ps and reltol 1e-4, 2 of 12 runs failed; the first: sky130_fd_sc_hd__clkbuf_4 A->X combinational at slew 0.01, load 0.0005, step 10 ps, reltol 1e-4, nominal: running sky130_fd_sc_hd__clkbuf_4 A->X combinational at slew 0.01, load 0.0005, step 10 ps, reltol 1e-4, nominal: `tran 1e-11 4.286667e-9`: ngspice printed a warning that is not on the harmless list: doAnalyses: TRAN:  Timestep too small; time = 4.28667e-09, timestep = 1.87768e-27: trouble with node "va#branch"

At 20 ps and reltol 1e-4, 6 of 12 runs failed; the first: sky130_fd_sc_hd__clkbuf_4 A->X combinational at slew 0.01, load 0.0005, step 20 ps, reltol 1e-4, nominal: running sky130_fd_sc_hd__clkbuf_4 A->X combinational at slew 0.01, load 0.0005, step 20 ps, reltol 1e-4, nominal: `tran 2e-11 4.286667e-9`: ngspice printed a warning that is not on the harmless list: doAnalyses: TRAN:  Timestep too small; time = 4.28667e-09, timestep = 3.75537e-27: trouble with node "va#branch"

At 50 ps and reltol 1e-4, 8 of 12 runs failed; the first: sky130_fd_sc_hd__clkbuf_4 A->X combinational at slew 0.01, load 0.0005, step 50 ps, reltol 1e-4, nominal: running sky130_fd_sc_hd__clkbuf_4 A->X combinational at slew 0.01, load 0.0005, step 50 ps, reltol 1e-4, nominal: `tran 5e-11 4.286667e-9`: ngspice printed a warning that is not on the harmless list: doAnalyses: TRAN:  Timestep too small; time = 4.28667e-09, timestep = 9.38842e-27: trouble with node "va#branch"

At 10 ps and reltol 1e-3, 2 of 12 runs failed; the first: sky130_fd_sc_hd__clkbuf_4 A->X combinational at slew 0.01, load 0.0005, step 10 ps, reltol 1e-3, nominal: running sky130_fd_sc_hd__clkbuf_4 A->X combinational at slew 0.01, load 0.0005, step 10 ps, reltol 1e-3, nominal: `tran 1e-11 4.286667e-9`: ngspice printed a warning that is not on the harmless list: doAnalyses: TRAN:  Timestep too small; time = 4.28667e-09, timestep = 1.87768e-27: trouble with node "va#branch"

At 20 ps and reltol 1e-3, 6 of 12 runs failed; the first: sky130_fd_sc_hd__clkbuf_4 A->X combinational at slew 0.01, load 0.0005, step 20 ps, reltol 1e-3, nominal: running sky130_fd_sc_hd__clkbuf_4 A->X combinational at slew 0.01, load 0.0005, step 20 ps, reltol 1e-3, nominal: `tran 2e-11 4.286667e-9`: ngspice printed a warning that is not on the harmless list: doAnalyses: TRAN:  Timestep too small; time = 4.28667e-09, timestep = 3.75537e-27: trouble with node "va#branch"

At 50 ps and reltol 1e-3, 8 of 12 runs failed; the first: sky130_fd_sc_hd__clkbuf_4 A->X combinational at slew 0.01, load 0.0005, step 50 ps, reltol 1e-3, nominal: running sky130_fd_sc_hd__clkbuf_4 A->X combinational at slew 0.01, load 0.0005, step 50 ps, reltol 1e-3, nominal: `tran 5e-11 4.286667e-9`: ngspice printed a warning that is not on the harmless list: doAnalyses: TRAN:  Timestep too small; time = 4.28667e-09, timestep = 9.38842e-27: trouble with node "va#branch"

The fastest setting that meets the rule is a 2 ps step at reltol 1e-4, with noise widths of 0.0039 ps (delay) and 0.0056 ps (transition).

Run: `cargo bench --bench step_study` at commit ef617df on 5 workers, 2026-12-20.
