# Step study

Every run at the four corners of each arc's kit grid (clkbuf_4 A->X; dfrtp_2 CLK->Q and RESET_B->Q, the first side state) is repeated at each setting of the largest time step and reltol: the nominal and each of the cells' transistors at nominal + 1 and - 1 sigma, as the sensitivity path runs them. Each setting is compared with the reference, a 1 ps step at reltol 1e-4.

A setting passes only if every one of its runs completes, since a failed run is never replaced. The noise width is the root mean square, over every device and both steps, of how far D(step) - D0 lies from the reference's. The sigma share is how far the setting's sigma (with devices under three noise widths screened out) lies from the reference's unscreened sigma, as a share of max(sigma, 5 ps), the worst over late and early, every value and corner. The rule is a share under 1%.

| step ps | reltol | CPU s a run, clkbuf_4 | CPU s a run, dfrtp_2 | failed runs | nominal, worst % | nominal, worst ps | noise width, delay ps | noise width, transition ps | sigma share, worst % | where |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| 1 | 1e-4 | 0.000 | 0.000 | 0 | reference | | | | | |
| 2 | 1e-4 | 0.000 | 0.000 | 0 | 0.6316 | 0.1380 | 0.0039 | 0.0056 | 0.700 | clkbuf_4 A->X combinational rise_transition at 0.01, 0.0005 |
| 5 | 1e-4 | 0.000 | 0.000 | 0 | 1.2863 | 0.3921 | 0.0066 | 0.0152 | 1.899 | dfrtp_2 CLK->Q rising_edge rise_transition at 0.01, 0.0005 |

The fastest setting that meets the rule is a 2 ps step at reltol 1e-4, with noise widths of 0.0039 ps (delay) and 0.0056 ps (transition).

Run: `cargo bench --bench step_study` at commit aeafef8 with uncommitted changes on 2 workers, 2026-12-20.
