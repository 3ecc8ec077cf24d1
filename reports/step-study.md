# Step study

We pick the largest time step and reltol of the arc runs separately for each purpose: nominal tables, sensitivity steps and Monte Carlo samples. Each candidate setting repeats the same runs as a reference at 1 ps at reltol 1e-4, and a setting passes a purpose's rule only if every one of its runs completes, because a failed run is never replaced. Of the settings that pass, the one with the least CPU time a run is chosen.

| purpose | runs compared | rule |
|---|---|---|
| nominal tables | the characteriser's own jobs (arc deck of the tt section, netlist through the reader) at the four corners of each arc's kit grid, in every side state | every delay and transition within max(0.5% of the reference, 0.25 ps) of the reference |
| Monte Carlo | 200 samples (seeds seed_base + 0 to 199) on the tt_mm deck at each gate point marked `ci`, in each side state that is the slowest of some table at the reference | every delay's and transition's sample sigma moves by under 1% of max(sigma, 5 ps) |
| sensitivity steps | the nominal and every transistor at nominal + 1 and - 1 sigma, at the four corners of each arc's grid, first side state | the sigma share stays under 1% |

The noise width is the root mean square, over every device and both steps, of how far a setting's D(step) - D0 lies from the reference's. The sigma share is how far the setting's sigma (with devices under three noise widths screened out) lies from the reference's unscreened sigma, as a share of max(sigma, 5 ps), the worst over late and early, every value and corner.

The CPU time of a run is measured on one worker with no cache, after a first run that loads the deck: for nominal tables every table job above, for steps the first 2 step jobs at each corner, and for Monte Carlo the first 4 samples of each gate point and state. A sample includes the new draw (`mc_source`) that precedes its transient. The figure used in the choice is the sum of one run of each cell.

## Cost

CPU seconds a run, with the ratio to the 2 ps setting in parentheses.

| step ps | reltol | failed runs | clkbuf_4, table job | clkbuf_4, step job | clkbuf_4, sample | dfrtp_2, table job | dfrtp_2, step job | dfrtp_2, sample |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1 | 1e-4 | 0 of 1596 | 1.627 (1.96) | 1.839 (1.88) | 1.177 (1.91) | 3.583 (2.02) | 4.567 (2.23) | 2.058 (1.76) |
| 2 | 1e-4 | 0 of 1596 | 0.830 (1.00) | 0.976 (1.00) | 0.615 (1.00) | 1.778 (1.00) | 2.044 (1.00) | 1.169 (1.00) |
| 5 | 1e-4 | 0 of 1596 | 0.298 (0.36) | 0.375 (0.38) | 0.254 (0.41) | 0.830 (0.47) | 0.981 (0.48) | 0.624 (0.53) |
| 10 | 1e-4 | 0 of 1596 | 0.227 (0.27) | 0.194 (0.20) | 0.178 (0.29) | 0.536 (0.30) | 0.647 (0.32) | 0.445 (0.38) |
| 5 | 1e-5 | 0 of 1596 | 0.297 (0.36) | 0.381 (0.39) | 0.292 (0.47) | 0.807 (0.45) | 0.896 (0.44) | 0.660 (0.56) |
| 10 | 1e-5 | 0 of 1596 | 0.190 (0.23) | 0.235 (0.24) | 0.215 (0.35) | 0.698 (0.39) | 0.817 (0.40) | 0.700 (0.60) |
| 20 | 1e-4 | 0 of 1596 | 0.107 (0.13) | 0.107 (0.11) | 0.118 (0.19) | 0.377 (0.21) | 0.423 (0.21) | 0.376 (0.32) |

## Nominal tables

The excess is the worst |value - reference| less its allowance, so a setting passes at or under zero.

| step ps | reltol | worst move ps | worst excess ps | where | verdict |
|---:|---:|---:|---:|---|---|
| 1 | 1e-4 | reference | | | |
| 2 | 1e-4 | 0.1380 | -0.1120 | clkbuf_4 A->X combinational rise_transition at slew 0.01, load 0.0005 | passes |
| 5 | 1e-4 | 0.3921 | 0.1421 | dfrtp_2 CLK->Q rising_edge rise_transition at slew 1.5, load 0.0005, RESET_B=1 | fails |
| 10 | 1e-4 | 0.4405 | 0.1582 | clkbuf_4 A->X combinational fall_transition at slew 1.5, load 0.0005 | fails |
| 5 | 1e-5 | 0.1100 | -0.1851 | clkbuf_4 A->X combinational rise_transition at slew 1.5, load 0.0005 | passes |
| 10 | 1e-5 | 0.1318 | -0.1835 | clkbuf_4 A->X combinational rise_transition at slew 1.5, load 0.0005 | passes |
| 20 | 1e-4 | 0.6092 | 0.3142 | clkbuf_4 A->X combinational rise_transition at slew 1.5, load 0.0005 | fails |

The 64 values compared at each setting are delay and transition of every measured edge.

## Monte Carlo

The share is |sigma - reference sigma| / max(reference sigma, 5 ps), the worst over every value, and passes under 1%.

| step ps | reltol | worst share % | where | verdict |
|---:|---:|---:|---|---|
| 2 | 1e-4 | 0.073 | clkbuf_4 A->X combinational rise_transition at the smallest load point, no side state | passes |
| 5 | 1e-4 | 0.373 | clkbuf_4 A->X combinational rise_transition at the smallest load point, no side state | passes |
| 10 | 1e-4 | 0.996 | clkbuf_4 A->X combinational rise_transition at the inside point, no side state | passes |
| 5 | 1e-5 | 0.146 | clkbuf_4 A->X combinational rise_transition at the inside point, no side state | passes |
| 10 | 1e-5 | 0.156 | clkbuf_4 A->X combinational rise_transition at the inside point, no side state | passes |
| 20 | 1e-4 | 1.092 | clkbuf_4 A->X combinational rise_transition at the inside point, no side state | fails |

The sample sigma of each value in ps, at each setting:

| value | 1 ps, 1e-4 | 2 ps, 1e-4 | 5 ps, 1e-4 | 10 ps, 1e-4 | 5 ps, 1e-5 | 10 ps, 1e-5 | 20 ps, 1e-4 |
|---|---:|---:|---:|---:|---:|---:|---:|
| clkbuf_4 A->X combinational cell_fall at the inside point, no side state | 3.336 | 3.336 | 3.336 | 3.335 | 3.335 | 3.336 | 3.335 |
| clkbuf_4 A->X combinational cell_fall at the last interval point, no side state | 22.849 | 22.849 | 22.849 | 22.850 | 22.849 | 22.848 | 22.849 |
| clkbuf_4 A->X combinational cell_fall at the smallest load point, no side state | 2.920 | 2.921 | 2.920 | 2.919 | 2.919 | 2.920 | 2.918 |
| clkbuf_4 A->X combinational cell_rise at the inside point, no side state | 7.630 | 7.627 | 7.615 | 7.632 | 7.634 | 7.634 | 7.634 |
| clkbuf_4 A->X combinational cell_rise at the last interval point, no side state | 65.272 | 65.272 | 65.271 | 65.266 | 65.270 | 65.273 | 65.276 |
| clkbuf_4 A->X combinational cell_rise at the smallest load point, no side state | 7.006 | 7.002 | 6.994 | 6.996 | 7.005 | 7.006 | 6.992 |
| clkbuf_4 A->X combinational fall_transition at the inside point, no side state | 0.759 | 0.758 | 0.759 | 0.765 | 0.762 | 0.762 | 0.759 |
| clkbuf_4 A->X combinational fall_transition at the last interval point, no side state | 20.710 | 20.710 | 20.709 | 20.707 | 20.710 | 20.706 | 20.690 |
| clkbuf_4 A->X combinational fall_transition at the smallest load point, no side state | 0.395 | 0.394 | 0.399 | 0.399 | 0.396 | 0.396 | 0.401 |
| clkbuf_4 A->X combinational rise_transition at the inside point, no side state | 0.957 | 0.959 | 0.961 | 1.007 | 0.964 | 0.965 | 1.011 |
| clkbuf_4 A->X combinational rise_transition at the last interval point, no side state | 8.834 | 8.834 | 8.834 | 8.834 | 8.834 | 8.835 | 8.833 |
| clkbuf_4 A->X combinational rise_transition at the smallest load point, no side state | 0.951 | 0.948 | 0.970 | 0.966 | 0.956 | 0.956 | 0.968 |
| dfrtp_2 CLK->Q rising_edge cell_fall at the inside point, RESET_B=1 | 11.169 | 11.167 | 11.154 | 11.181 | 11.170 | 11.174 | 11.180 |
| dfrtp_2 CLK->Q rising_edge cell_rise at the inside point, RESET_B=1 | 13.850 | 13.847 | 13.834 | 13.865 | 13.851 | 13.853 | 13.870 |
| dfrtp_2 CLK->Q rising_edge fall_transition at the inside point, RESET_B=1 | 1.229 | 1.228 | 1.223 | 1.232 | 1.229 | 1.232 | 1.238 |
| dfrtp_2 CLK->Q rising_edge rise_transition at the inside point, RESET_B=1 | 1.291 | 1.290 | 1.292 | 1.301 | 1.294 | 1.294 | 1.322 |
| dfrtp_2 RESET_B->Q clear cell_fall at the inside point, CLK=0 D=0 | 8.106 | 8.105 | 8.105 | 8.105 | 8.107 | 8.107 | 8.110 |
| dfrtp_2 RESET_B->Q clear fall_transition at the inside point, CLK=0 D=0 | 1.533 | 1.531 | 1.522 | 1.510 | 1.528 | 1.528 | 1.514 |

## Sensitivity steps

| step ps | reltol | noise width, delay ps | noise width, transition ps | sigma share, worst % | where | verdict |
|---:|---:|---:|---:|---:|---|---|
| 2 | 1e-4 | 0.0039 | 0.0056 | 0.700 | clkbuf_4 A->X combinational rise_transition at slew 0.01, load 0.0005 | passes |
| 5 | 1e-4 | 0.0066 | 0.0152 | 1.899 | dfrtp_2 CLK->Q rising_edge rise_transition at slew 0.01, load 0.0005 | fails |
| 10 | 1e-4 | 0.0170 | 0.0275 | 4.523 | clkbuf_4 A->X combinational rise_transition at slew 1.5, load 0.0005 | fails |
| 5 | 1e-5 | 0.0030 | 0.0057 | 0.846 | clkbuf_4 A->X combinational fall_transition at slew 1.5, load 0.0005 | passes |
| 10 | 1e-5 | 0.0040 | 0.0081 | 0.417 | clkbuf_4 A->X combinational rise_transition at slew 0.01, load 0.0005 | passes |
| 20 | 1e-4 | 0.0227 | 0.0244 | 3.154 | clkbuf_4 A->X combinational rise_transition at slew 1.5, load 0.0005 | fails |

## Choice

| purpose | chosen | CPU s a run, both cells | ratio to 2 ps | deciding figure |
|---|---|---:|---:|---|
| nominal tables | 10 ps at reltol 1e-5 | 0.888 | 0.34 | worst excess -0.1835 ps (clkbuf_4 A->X combinational rise_transition at slew 1.5, load 0.0005) |
| sensitivity steps | 10 ps at reltol 1e-5 | 1.052 | 0.35 | worst sigma share 0.417% (clkbuf_4 A->X combinational rise_transition at slew 0.01, load 0.0005) |
| Monte Carlo | 10 ps at reltol 1e-4 | 0.623 | 0.35 | worst sigma share 0.996% (clkbuf_4 A->X combinational rise_transition at the inside point, no side state) |

For nominal tables, the settings that fail and are faster or were not costed are 10 ps at reltol 1e-4, 20 ps at reltol 1e-4.
For sensitivity steps, the settings that fail and are faster or were not costed are 10 ps at reltol 1e-4, 20 ps at reltol 1e-4.
For Monte Carlo, the settings that fail and are faster or were not costed are 20 ps at reltol 1e-4.

Nominal tables and Monte Carlo take different settings, since one rule passes where the other misses. One setting for both would be 10 ps at reltol 1e-5, the fastest that passes both rules.

This run left out the candidates 50 ps at reltol 1e-4, 20 ps at reltol 1e-3, 50 ps at reltol 1e-3.

Run: `UTSIG_STUDY_STEPS=2:1e-4,5:1e-4,10:1e-4,20:1e-4,5:1e-5,10:1e-5 cargo bench --bench step_study` at commit fcdb77f with uncommitted changes on 4 workers, 2026-12-20, 24 minutes wall time.
