# Monte Carlo gate on the written LVF

The gate holds the written sigma_early and sigma_late of every delay and transition to a Monte Carlo estimate at fixed points off the written grid. Each point takes 200 samples, with the same seeds at every point (20261219 to 20261418). Every sample is a deck that includes the cell's extracted netlist verbatim, and each transistor's mismatch draws are read back from the run.

The judged figure is the paired estimate. Its surrogate is piecewise linear in the transistors' threshold draws, with the sensitivity path's one-sided steps taken at the point itself. Evaluated on each sample's own draws, it serves as a control variate. The surrogate's own semi-deviation is taken over 1000000 draws from the draw-only Monte Carlo pools of each transistor size (10000 draws a size), not from sigma_i. The estimate is that figure plus the difference between the samples and the surrogate on the same draws. Its 95% interval comes from a bootstrap over the samples (1000 resamples, seed 20261221). The plain figure beside it is the semi-deviation of the samples alone, with a percentile interval from the same bootstrap.

A written value passes when it is within 10% of the paired estimate or 0.5 ps of it, whichever is larger. A miss fails the gate unless signoff/left_out.toml lists its table. A listed table that passes fails as well, so that it is taken off the list.

Run: `utsig run --full --jobs 8` at commit 48d7c19 on this machine (8 cores), 2026-12-20, with the nominal tables, the sensitivity steps and the draw pool from build/cache (made the same day by the same worker code) and the gate's samples and steps run afresh. Its 60 paired estimates equal, to the printed digits, those of an earlier run at 9b17956 whose decks named the extracted netlist by its absolute path. The gate files came from `utsig run --full`, which takes every configured point.

Of the 60 written sigmas at 9 points, 60 are within the bound. 10 of 10 tables pass the mean check, and 8 of 8 transistor sizes pass the draw check.

## Written sigma against the paired estimate

The written values are read from `build/lib/tt-full/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib`. The error is the written value less the paired estimate. Slew is in ns and load in pF.

| cell | arc | place | slew | load | table | side | written ps | paired ps (95%) | plain ps (95%) | error ps | error % | bound ps | verdict |
|---|---|---|---:|---:|---|---|---:|---:|---:|---:|---:|---:|---|
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | cell_rise | early | 7.484 | 7.704 (7.641 to 7.770) | 7.266 (6.570 to 7.895) | -0.220 | -2.85 | 0.770 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | cell_rise | late | 8.220 | 8.202 (8.096 to 8.322) | 7.971 (7.094 to 8.816) | 0.018 | 0.21 | 0.820 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | cell_fall | early | 3.653 | 3.608 (3.584 to 3.632) | 3.296 (2.945 to 3.631) | 0.045 | 1.25 | 0.500 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | cell_fall | late | 3.641 | 3.696 (3.671 to 3.719) | 3.376 (3.050 to 3.678) | -0.055 | -1.48 | 0.500 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | rise_transition | early | 0.908 | 0.966 (0.954 to 0.979) | 0.906 (0.820 to 0.986) | -0.058 | -6.00 | 0.500 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | rise_transition | late | 1.044 | 1.054 (1.032 to 1.078) | 1.009 (0.893 to 1.118) | -0.010 | -0.99 | 0.500 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | fall_transition | early | 0.810 | 0.817 (0.806 to 0.828) | 0.738 (0.661 to 0.814) | -0.007 | -0.88 | 0.500 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | fall_transition | late | 0.893 | 0.856 (0.848 to 0.864) | 0.778 (0.699 to 0.845) | 0.038 | 4.40 | 0.500 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | cell_rise | early | 66.632 | 67.589 (67.317 to 67.823) | 63.793 (57.668 to 69.582) | -0.957 | -1.42 | 6.759 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | cell_rise | late | 68.848 | 68.596 (68.402 to 68.833) | 66.718 (59.843 to 73.018) | 0.253 | 0.37 | 6.860 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | cell_fall | early | 25.479 | 24.933 (24.669 to 25.160) | 22.933 (20.524 to 25.270) | 0.546 | 2.19 | 2.493 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | cell_fall | late | 26.071 | 25.438 (25.227 to 25.659) | 22.764 (20.458 to 24.825) | 0.632 | 2.49 | 2.544 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | rise_transition | early | 10.009 | 10.034 (10.015 to 10.057) | 8.930 (8.121 to 9.646) | -0.025 | -0.25 | 1.003 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | rise_transition | late | 10.149 | 10.164 (10.142 to 10.186) | 8.738 (7.949 to 9.478) | -0.015 | -0.15 | 1.016 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | fall_transition | early | 22.295 | 22.356 (22.089 to 22.614) | 20.044 (17.931 to 22.134) | -0.061 | -0.27 | 2.236 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | fall_transition | late | 22.968 | 23.394 (23.107 to 23.636) | 21.356 (18.815 to 23.511) | -0.426 | -1.82 | 2.339 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | cell_rise | early | 6.953 | 7.081 (7.024 to 7.139) | 6.676 (6.027 to 7.251) | -0.128 | -1.81 | 0.708 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | cell_rise | late | 7.593 | 7.523 (7.429 to 7.629) | 7.315 (6.513 to 8.090) | 0.071 | 0.94 | 0.752 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | cell_fall | early | 3.217 | 3.154 (3.133 to 3.177) | 2.887 (2.581 to 3.183) | 0.063 | 1.99 | 0.500 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | cell_fall | late | 3.174 | 3.230 (3.204 to 3.254) | 2.953 (2.665 to 3.228) | -0.057 | -1.75 | 0.500 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | rise_transition | early | 0.801 | 0.945 (0.930 to 0.962) | 0.878 (0.791 to 0.955) | -0.144 | -15.25 | 0.500 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | rise_transition | late | 1.016 | 1.047 (1.022 to 1.074) | 1.012 (0.897 to 1.121) | -0.031 | -2.96 | 0.500 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | fall_transition | early | 0.382 | 0.420 (0.414 to 0.426) | 0.397 (0.360 to 0.433) | -0.038 | -9.02 | 0.500 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | fall_transition | late | 0.459 | 0.432 (0.424 to 0.441) | 0.392 (0.348 to 0.427) | 0.027 | 6.22 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | cell_rise | early | 13.558 | 14.050 (13.922 to 14.187) | 13.301 (11.902 to 14.565) | -0.492 | -3.50 | 1.405 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | cell_rise | late | 14.896 | 14.742 (14.608 to 14.874) | 14.372 (12.977 to 15.764) | 0.154 | 1.04 | 1.474 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | cell_fall | early | 10.572 | 10.719 (10.643 to 10.794) | 10.497 (9.368 to 11.563) | -0.148 | -1.38 | 1.072 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | cell_fall | late | 11.187 | 11.124 (10.981 to 11.278) | 11.798 (10.199 to 13.302) | 0.063 | 0.57 | 1.112 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | rise_transition | early | 1.187 | 1.220 (1.206 to 1.235) | 1.260 (1.138 to 1.380) | -0.033 | -2.67 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | rise_transition | late | 1.330 | 1.283 (1.268 to 1.298) | 1.320 (1.156 to 1.471) | 0.046 | 3.61 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | fall_transition | early | 1.190 | 1.252 (1.238 to 1.264) | 1.203 (1.098 to 1.308) | -0.061 | -4.88 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | fall_transition | late | 1.290 | 1.293 (1.281 to 1.306) | 1.252 (1.129 to 1.382) | -0.004 | -0.29 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | cell_rise | early | 59.478 | 60.082 (59.929 to 60.240) | 57.639 (52.091 to 62.821) | -0.604 | -1.00 | 6.008 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | cell_rise | late | 61.389 | 60.804 (60.580 to 61.010) | 62.459 (54.998 to 69.141) | 0.585 | 0.96 | 6.080 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | cell_fall | early | 58.022 | 58.648 (58.442 to 58.875) | 56.921 (50.965 to 62.095) | -0.626 | -1.07 | 5.865 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | cell_fall | late | 59.802 | 59.501 (59.251 to 59.743) | 63.416 (55.693 to 70.268) | 0.301 | 0.51 | 5.950 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | rise_transition | early | 17.898 | 17.904 (17.818 to 17.991) | 18.676 (16.833 to 20.415) | -0.006 | -0.03 | 1.790 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | rise_transition | late | 18.353 | 18.373 (18.285 to 18.467) | 17.836 (16.030 to 19.585) | -0.020 | -0.11 | 1.837 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | fall_transition | early | 13.723 | 13.482 (13.343 to 13.635) | 14.079 (12.560 to 15.442) | 0.241 | 1.79 | 1.348 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | fall_transition | late | 14.295 | 14.186 (14.061 to 14.311) | 13.094 (11.692 to 14.392) | 0.109 | 0.76 | 1.419 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | cell_rise | early | 13.047 | 13.466 (13.351 to 13.593) | 12.692 (11.395 to 13.919) | -0.419 | -3.11 | 1.347 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | cell_rise | late | 14.287 | 14.110 (13.982 to 14.233) | 13.684 (12.359 to 14.984) | 0.176 | 1.25 | 1.411 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | cell_fall | early | 10.110 | 10.209 (10.128 to 10.291) | 10.007 (8.912 to 11.045) | -0.099 | -0.97 | 1.021 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | cell_fall | late | 10.701 | 10.608 (10.468 to 10.752) | 11.302 (9.776 to 12.686) | 0.093 | 0.88 | 1.061 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | rise_transition | early | 0.894 | 0.918 (0.898 to 0.939) | 0.920 (0.816 to 1.016) | -0.024 | -2.60 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | rise_transition | late | 1.027 | 1.010 (0.995 to 1.029) | 1.033 (0.909 to 1.151) | 0.016 | 1.61 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | fall_transition | early | 0.959 | 0.968 (0.946 to 0.990) | 0.932 (0.845 to 1.019) | -0.009 | -0.98 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | fall_transition | late | 0.992 | 1.000 (0.974 to 1.026) | 0.973 (0.872 to 1.081) | -0.009 | -0.87 | 0.500 | pass |
| dfrtp_2 | RESET_B->Q clear | inside | 0.08780345 | 0.00850653 | cell_fall | early | 8.181 | 8.187 (8.087 to 8.297) | 8.429 (7.333 to 9.266) | -0.006 | -0.07 | 0.819 | pass |
| dfrtp_2 | RESET_B->Q clear | inside | 0.08780345 | 0.00850653 | cell_fall | late | 8.575 | 8.578 (8.487 to 8.668) | 7.768 (6.906 to 8.527) | -0.003 | -0.04 | 0.858 | pass |
| dfrtp_2 | RESET_B->Q clear | inside | 0.08780345 | 0.00850653 | fall_transition | early | 1.578 | 1.634 (1.604 to 1.666) | 1.608 (1.397 to 1.764) | -0.056 | -3.41 | 0.500 | pass |
| dfrtp_2 | RESET_B->Q clear | inside | 0.08780345 | 0.00850653 | fall_transition | late | 1.616 | 1.731 (1.699 to 1.764) | 1.451 (1.289 to 1.606) | -0.115 | -6.62 | 0.500 | pass |
| dfrtp_2 | RESET_B->Q clear | last interval | 1.28768575 | 0.26912 | cell_fall | early | 25.348 | 24.995 (24.734 to 25.251) | 26.224 (22.960 to 29.105) | 0.354 | 1.41 | 2.499 | pass |
| dfrtp_2 | RESET_B->Q clear | last interval | 1.28768575 | 0.26912 | cell_fall | late | 25.401 | 25.182 (24.969 to 25.385) | 23.038 (20.643 to 25.184) | 0.219 | 0.87 | 2.518 | pass |
| dfrtp_2 | RESET_B->Q clear | last interval | 1.28768575 | 0.26912 | fall_transition | early | 17.164 | 16.908 (16.724 to 17.101) | 17.678 (15.782 to 19.309) | 0.255 | 1.51 | 1.691 | pass |
| dfrtp_2 | RESET_B->Q clear | last interval | 1.28768575 | 0.26912 | fall_transition | late | 17.887 | 17.774 (17.616 to 17.925) | 16.391 (14.634 to 18.010) | 0.113 | 0.63 | 1.777 | pass |
| dfrtp_2 | RESET_B->Q clear | smallest load | 0.08780345 | 0.0005 | cell_fall | early | 7.270 | 7.205 (7.112 to 7.311) | 7.454 (6.488 to 8.193) | 0.065 | 0.90 | 0.721 | pass |
| dfrtp_2 | RESET_B->Q clear | smallest load | 0.08780345 | 0.0005 | cell_fall | late | 7.588 | 7.577 (7.484 to 7.665) | 6.947 (6.177 to 7.619) | 0.012 | 0.15 | 0.758 | pass |
| dfrtp_2 | RESET_B->Q clear | smallest load | 0.08780345 | 0.0005 | fall_transition | early | 1.170 | 1.170 (1.146 to 1.195) | 1.135 (0.978 to 1.253) | 0.000 | 0.02 | 0.500 | pass |
| dfrtp_2 | RESET_B->Q clear | smallest load | 0.08780345 | 0.0005 | fall_transition | late | 1.218 | 1.256 (1.227 to 1.284) | 1.050 (0.930 to 1.151) | -0.038 | -3.02 | 0.500 | pass |

## Surrogate and mean at each point

The residual sigma is the sigma over the samples of the value less the surrogate on the same draws. The smaller it is against the plain sigma, the narrower the paired interval. The mean shift is the samples' mean less the nominal of the same deck with mismatch off. The steps figure is what the sensitivity path writes at the point, the root-sum-square of the one-sided steps. Because the surrogate is made from the same steps, the steps figure less the surrogate's own semi-deviation shows what the root-sum-square rule alone gains or loses. The state is the side state the slowest nominal picked (- for an arc with one state).

| cell | arc | place | table | state | residual sigma ps | mean ps | nominal ps | mean shift ps | late steps - surrogate ps | early steps - surrogate ps |
|---|---|---|---|---|---:|---:|---:|---:|---:|---:|
| clkbuf_4 | A->X combinational | inside | cell_rise | - | 0.282 | 142.747 | 142.609 | 0.138 | 0.224 | -0.320 |
| clkbuf_4 | A->X combinational | inside | cell_fall | - | 0.125 | 170.678 | 170.941 | -0.262 | -0.019 | 0.001 |
| clkbuf_4 | A->X combinational | inside | rise_transition | - | 0.064 | 46.777 | 46.663 | 0.114 | 0.038 | -0.048 |
| clkbuf_4 | A->X combinational | inside | fall_transition | - | 0.044 | 41.169 | 41.136 | 0.033 | 0.039 | -0.046 |
| clkbuf_4 | A->X combinational | last interval | cell_rise | - | 0.773 | 962.825 | 963.054 | -0.229 | 0.521 | -1.318 |
| clkbuf_4 | A->X combinational | last interval | cell_fall | - | 1.118 | 1022.892 | 1023.537 | -0.645 | 0.159 | -0.321 |
| clkbuf_4 | A->X combinational | last interval | rise_transition | - | 0.097 | 907.717 | 905.816 | 1.901 | 0.072 | -0.031 |
| clkbuf_4 | A->X combinational | last interval | fall_transition | - | 0.967 | 586.449 | 588.740 | -2.292 | 0.169 | -0.448 |
| clkbuf_4 | A->X combinational | smallest load | cell_rise | - | 0.251 | 115.852 | 115.764 | 0.088 | 0.198 | -0.286 |
| clkbuf_4 | A->X combinational | smallest load | cell_fall | - | 0.132 | 144.793 | 145.069 | -0.275 | -0.029 | 0.016 |
| clkbuf_4 | A->X combinational | smallest load | rise_transition | - | 0.083 | 22.040 | 21.990 | 0.050 | 0.031 | -0.042 |
| clkbuf_4 | A->X combinational | smallest load | fall_transition | - | 0.046 | 23.163 | 23.066 | 0.097 | 0.028 | -0.025 |
| dfrtp_2 | CLK->Q rising_edge | inside | cell_rise | RESET_B=1 | 0.574 | 393.033 | 392.807 | 0.226 | 0.487 | -0.661 |
| dfrtp_2 | CLK->Q rising_edge | inside | cell_fall | RESET_B=1 | 0.457 | 449.679 | 449.410 | 0.269 | 0.222 | -0.328 |
| dfrtp_2 | CLK->Q rising_edge | inside | rise_transition | RESET_B=1 | 0.066 | 71.283 | 71.080 | 0.203 | 0.055 | -0.065 |
| dfrtp_2 | CLK->Q rising_edge | inside | fall_transition | RESET_B=1 | 0.082 | 58.216 | 58.033 | 0.183 | 0.046 | -0.072 |
| dfrtp_2 | CLK->Q rising_edge | last interval | cell_rise | RESET_B=1 | 0.848 | 1331.741 | 1332.523 | -0.782 | 0.472 | -1.101 |
| dfrtp_2 | CLK->Q rising_edge | last interval | cell_fall | RESET_B=1 | 0.883 | 983.498 | 985.649 | -2.151 | 0.410 | -1.006 |
| dfrtp_2 | CLK->Q rising_edge | last interval | rise_transition | RESET_B=1 | 0.313 | 1148.531 | 1146.802 | 1.729 | 0.157 | -0.157 |
| dfrtp_2 | CLK->Q rising_edge | last interval | fall_transition | RESET_B=1 | 0.493 | 471.526 | 472.317 | -0.792 | 0.236 | -0.147 |
| dfrtp_2 | CLK->Q rising_edge | smallest load | cell_rise | RESET_B=1 | 0.540 | 347.513 | 347.411 | 0.102 | 0.453 | -0.619 |
| dfrtp_2 | CLK->Q rising_edge | smallest load | cell_fall | RESET_B=1 | 0.477 | 409.021 | 408.769 | 0.251 | 0.224 | -0.317 |
| dfrtp_2 | CLK->Q rising_edge | smallest load | rise_transition | RESET_B=1 | 0.072 | 30.588 | 30.456 | 0.132 | 0.062 | -0.074 |
| dfrtp_2 | CLK->Q rising_edge | smallest load | fall_transition | RESET_B=1 | 0.162 | 33.909 | 33.912 | -0.003 | -0.003 | 0.001 |
| dfrtp_2 | RESET_B->Q clear | inside | cell_fall | CLK=0 D=0 | 0.331 | 268.289 | 268.115 | 0.175 | 0.079 | -0.219 |
| dfrtp_2 | RESET_B->Q clear | inside | fall_transition | CLK=0 D=0 | 0.200 | 62.368 | 62.178 | 0.190 | 0.056 | -0.086 |
| dfrtp_2 | RESET_B->Q clear | last interval | cell_fall | CLK=1 D=0 | 1.365 | 1234.800 | 1235.794 | -0.994 | -0.064 | -0.195 |
| dfrtp_2 | RESET_B->Q clear | last interval | fall_transition | CLK=1 D=0 | 0.646 | 576.465 | 577.427 | -0.962 | 0.294 | -0.180 |
| dfrtp_2 | RESET_B->Q clear | smallest load | cell_fall | CLK=0 D=0 | 0.358 | 225.336 | 225.252 | 0.085 | 0.052 | -0.174 |
| dfrtp_2 | RESET_B->Q clear | smallest load | fall_transition | CLK=0 D=0 | 0.149 | 35.684 | 35.590 | 0.094 | 0.010 | -0.032 |

## Error histograms

Every judged value is counted once, delays apart from transitions. A value on the edge between two bins is counted in the bin above it, except that an error of exactly the bound is within it, as in the gate.

| error / bound | delays | transitions |
|---|---:|---:|
| below -1 | 0 | 0 |
| -1 to -0.75 | 0 | 0 |
| -0.75 to -0.5 | 0 | 0 |
| -0.5 to -0.25 | 3 | 1 |
| -0.25 to 0 | 10 | 20 |
| 0 to 0.25 | 17 | 9 |
| 0.25 to 0.5 | 0 | 0 |
| 0.5 to 0.75 | 0 | 0 |
| 0.75 to 1 | 0 | 0 |
| above 1 | 0 | 0 |

| error % of estimate | delays | transitions |
|---|---:|---:|
| below -20 | 0 | 0 |
| -20 to -10 | 0 | 1 |
| -10 to -5 | 0 | 3 |
| -5 to -2.5 | 3 | 6 |
| -2.5 to 0 | 10 | 11 |
| 0 to 2.5 | 17 | 6 |
| 2.5 to 5 | 0 | 2 |
| 5 to 10 | 0 | 1 |
| 10 to 20 | 0 | 0 |
| 20 or more | 0 | 0 |

## Mean at the smallest load

At each arc's smallest-load point the Monte Carlo mean of every delay and transition is held to the written nominal, interpolated from the written table. The Monte Carlo decks include the extracted netlist verbatim while the nominal tables come through the characteriser's netlist reader, so a transistor read at the wrong size shows up here. The bound is 3 sigma/sqrt(n) plus 2% of the written nominal, for n samples. The deck nominal is the Monte Carlo deck run with mismatch off.

| cell | arc | slew | load | table | written ps | mean ps | sigma ps | samples | deck nominal ps | error ps | error % | bound ps | verdict |
|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| clkbuf_4 | A->X combinational | 0.08780345 | 0.0005 | cell_rise | 115.833 | 115.852 | 7.002 | 200 | 115.764 | 0.019 | 0.02 | 3.802 | pass |
| clkbuf_4 | A->X combinational | 0.08780345 | 0.0005 | cell_fall | 145.179 | 144.793 | 2.921 | 200 | 145.069 | -0.386 | -0.27 | 3.523 | pass |
| clkbuf_4 | A->X combinational | 0.08780345 | 0.0005 | rise_transition | 22.024 | 22.040 | 0.948 | 200 | 21.990 | 0.017 | 0.08 | 0.641 | pass |
| clkbuf_4 | A->X combinational | 0.08780345 | 0.0005 | fall_transition | 23.066 | 23.163 | 0.394 | 200 | 23.066 | 0.096 | 0.42 | 0.545 | pass |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.0005 | cell_rise | 347.321 | 347.513 | 13.197 | 200 | 347.411 | 0.192 | 0.06 | 9.746 | pass |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.0005 | cell_fall | 408.682 | 409.021 | 10.675 | 200 | 408.769 | 0.339 | 0.08 | 10.438 | pass |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.0005 | rise_transition | 30.470 | 30.588 | 0.978 | 200 | 30.456 | 0.117 | 0.38 | 0.817 | pass |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.0005 | fall_transition | 33.901 | 33.909 | 0.953 | 200 | 33.912 | 0.008 | 0.02 | 0.880 | pass |
| dfrtp_2 | RESET_B->Q clear | 0.08780345 | 0.0005 | cell_fall | 225.469 | 225.336 | 7.205 | 200 | 225.252 | -0.133 | -0.06 | 6.038 | pass |
| dfrtp_2 | RESET_B->Q clear | 0.08780345 | 0.0005 | fall_transition | 35.584 | 35.684 | 1.093 | 200 | 35.590 | 0.100 | 0.28 | 0.944 | pass |

## Transistor sigma against the pooled draws

The sensitivity path steps each transistor by its sigma_i, so sigma_i must agree with the threshold equivalents of that size's draw-only Monte Carlo pool. A size passes when the pooled sigma is within 3 combined standard errors of sigma_i. The combined standard error holds the pooled sigma's own, s/sqrt(2(n - 1)), and that of sigma_i where sigma_i is itself a Monte Carlo figure (the threshold equivalent of special_nfet_01v8).

| model | W um | L um | transistors | sigma_i mV | source | pooled mV | draws | standard error mV | standard errors apart | verdict |
|---|---:|---:|---|---:|---|---:|---:|---:|---:|---|
| pfet_01v8_hvt | 1 | 0.15 | clkbuf_4 X0, X3, X6, X8, X9; dfrtp_2 X5, X8 | 14.201 | kit law | 14.192 | 10000 | 0.100 | 0.09 | pass |
| nfet_01v8 | 0.42 | 0.15 | clkbuf_4 X1, X2, X4, X5, X7; dfrtp_2 X0, X3, X7, X12, X14, X17, X26, X28 | 55.446 | kit law | 55.736 | 10000 | 0.394 | 0.74 | pass |
| special_nfet_01v8 | 0.36 | 0.15 | dfrtp_2 X1, X6, X15, X25 | 23.471 | device table, threshold equivalent at 1.8 V | 23.455 | 10000 | 0.173 | 0.09 | pass |
| nfet_01v8 | 0.65 | 0.15 | dfrtp_2 X2, X24 | 32.193 | kit law | 32.076 | 10000 | 0.227 | 0.52 | pass |
| pfet_01v8_hvt | 0.42 | 0.15 | dfrtp_2 X4, X10, X13, X16, X18, X19, X20, X22, X23, X27 | 21.913 | kit law | 22.176 | 10000 | 0.157 | 1.68 | pass |
| pfet_01v8_hvt | 0.64 | 0.15 | dfrtp_2 X9, X21 | 17.751 | kit law | 17.516 | 10000 | 0.124 | 1.90 | pass |
| nfet_01v8 | 0.64 | 0.15 | dfrtp_2 X11 | 32.771 | kit law | 32.858 | 10000 | 0.232 | 0.37 | pass |
| pfet_01v8_hvt | 0.84 | 0.15 | dfrtp_2 X29 | 15.494 | kit law | 15.590 | 10000 | 0.110 | 0.87 | pass |
