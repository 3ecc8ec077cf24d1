# Monte Carlo gate on the written LVF

The gate holds the written sigma_early and sigma_late of every delay and transition to a Monte Carlo estimate at fixed points off the written grid. Each point takes 200 samples, with the same seeds at every point (20261219 to 20261418). Every sample is a deck that includes the cell's extracted netlist verbatim, and each transistor's mismatch draws are read back from the run.

The judged figure is the paired estimate. Its surrogate is piecewise linear in the transistors' threshold draws, with the sensitivity path's one-sided steps taken at the point itself. Evaluated on each sample's own draws, it serves as a control variate. The surrogate's own semi-deviation is taken over 1000000 draws from the draw-only Monte Carlo pools of each transistor size (10000 draws a size), not from sigma_i. The estimate is that figure plus the difference between the samples and the surrogate on the same draws. Its 95% interval comes from a bootstrap over the samples (1000 resamples, seed 20261221). The plain figure beside it is the semi-deviation of the samples alone, with a percentile interval from the same bootstrap.

A written value passes when it is within 10% of the paired estimate or 0.5 ps of it, whichever is larger. A miss fails the gate unless signoff/left_out.toml lists its table. A listed table that passes fails as well, so that it is taken off the list.

Run: `utsig run --full --jobs 8` at commit 81e2f9d on this machine (8 cores), 2026-12-21, 16 minutes; 13513 runs simulated and 16 taken from the cache. The gate files came from `utsig run --full`, which takes every configured point.

Of the 60 written sigmas at 9 points, 60 are within the bound. 10 of 10 tables pass the mean check, and 8 of 8 transistor sizes pass the draw check.

## Written sigma against the paired estimate

The written values are read from `build/lib/tt-full/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib`. The error is the written value less the paired estimate. Slew is in ns and load in pF.

| cell | arc | place | slew | load | table | side | written ps | paired ps (95%) | plain ps (95%) | error ps | error % | bound ps | verdict |
|---|---|---|---:|---:|---|---|---:|---:|---:|---:|---:|---:|---|
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | cell_rise | early | 7.486 | 7.712 (7.649 to 7.778) | 7.273 (6.577 to 7.903) | -0.226 | -2.93 | 0.771 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | cell_rise | late | 8.225 | 8.210 (8.104 to 8.330) | 7.979 (7.101 to 8.824) | 0.015 | 0.18 | 0.821 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | cell_fall | early | 3.654 | 3.610 (3.583 to 3.635) | 3.296 (2.945 to 3.631) | 0.044 | 1.23 | 0.500 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | cell_fall | late | 3.640 | 3.694 (3.670 to 3.718) | 3.376 (3.050 to 3.677) | -0.055 | -1.48 | 0.500 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | rise_transition | early | 0.909 | 0.971 (0.960 to 0.983) | 0.911 (0.823 to 0.992) | -0.062 | -6.42 | 0.500 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | rise_transition | late | 1.054 | 1.062 (1.041 to 1.085) | 1.015 (0.899 to 1.126) | -0.008 | -0.74 | 0.500 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | fall_transition | early | 0.827 | 0.823 (0.814 to 0.832) | 0.742 (0.665 to 0.818) | 0.004 | 0.55 | 0.500 | pass |
| clkbuf_4 | A->X combinational | inside | 0.08780345 | 0.01056963 | fall_transition | late | 0.896 | 0.862 (0.853 to 0.871) | 0.782 (0.703 to 0.848) | 0.034 | 3.94 | 0.500 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | cell_rise | early | 66.632 | 67.591 (67.319 to 67.824) | 63.794 (57.670 to 69.584) | -0.959 | -1.42 | 6.759 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | cell_rise | late | 68.850 | 68.598 (68.404 to 68.835) | 66.720 (59.845 to 73.020) | 0.252 | 0.37 | 6.860 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | cell_fall | early | 25.480 | 24.934 (24.670 to 25.163) | 22.933 (20.524 to 25.270) | 0.546 | 2.19 | 2.493 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | cell_fall | late | 26.070 | 25.438 (25.228 to 25.658) | 22.763 (20.457 to 24.825) | 0.632 | 2.48 | 2.544 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | rise_transition | early | 10.002 | 10.035 (10.014 to 10.059) | 8.930 (8.121 to 9.646) | -0.033 | -0.33 | 1.004 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | rise_transition | late | 10.166 | 10.167 (10.145 to 10.189) | 8.738 (7.950 to 9.479) | -0.001 | -0.01 | 1.017 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | fall_transition | early | 22.274 | 22.349 (22.088 to 22.602) | 20.040 (17.928 to 22.130) | -0.075 | -0.33 | 2.235 | pass |
| clkbuf_4 | A->X combinational | last interval | 1.28768575 | 0.339969 | fall_transition | late | 22.949 | 23.389 (23.102 to 23.633) | 21.351 (18.811 to 23.507) | -0.440 | -1.88 | 2.339 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | cell_rise | early | 6.952 | 7.084 (7.028 to 7.143) | 6.679 (6.031 to 7.255) | -0.133 | -1.87 | 0.708 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | cell_rise | late | 7.600 | 7.526 (7.433 to 7.631) | 7.318 (6.516 to 8.093) | 0.074 | 0.98 | 0.753 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | cell_fall | early | 3.220 | 3.154 (3.132 to 3.176) | 2.887 (2.581 to 3.183) | 0.067 | 2.12 | 0.500 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | cell_fall | late | 3.176 | 3.229 (3.203 to 3.252) | 2.952 (2.664 to 3.227) | -0.053 | -1.64 | 0.500 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | rise_transition | early | 0.819 | 0.947 (0.935 to 0.959) | 0.886 (0.800 to 0.964) | -0.128 | -13.51 | 0.500 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | rise_transition | late | 1.022 | 1.050 (1.030 to 1.072) | 1.021 (0.905 to 1.130) | -0.028 | -2.66 | 0.500 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | fall_transition | early | 0.397 | 0.422 (0.416 to 0.428) | 0.400 (0.363 to 0.437) | -0.024 | -5.75 | 0.500 | pass |
| clkbuf_4 | A->X combinational | smallest load | 0.08780345 | 0.0005 | fall_transition | late | 0.444 | 0.431 (0.422 to 0.440) | 0.392 (0.349 to 0.428) | 0.013 | 3.01 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | cell_rise | early | 13.565 | 14.058 (13.930 to 14.195) | 13.307 (11.907 to 14.571) | -0.494 | -3.51 | 1.406 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | cell_rise | late | 14.905 | 14.749 (14.614 to 14.880) | 14.379 (12.982 to 15.771) | 0.156 | 1.06 | 1.475 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | cell_fall | early | 10.561 | 10.719 (10.643 to 10.795) | 10.504 (9.376 to 11.571) | -0.157 | -1.47 | 1.072 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | cell_fall | late | 11.210 | 11.128 (10.982 to 11.284) | 11.805 (10.202 to 13.310) | 0.082 | 0.73 | 1.113 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | rise_transition | early | 1.199 | 1.224 (1.210 to 1.239) | 1.263 (1.140 to 1.382) | -0.026 | -2.10 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | rise_transition | late | 1.329 | 1.289 (1.273 to 1.305) | 1.324 (1.158 to 1.475) | 0.040 | 3.09 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | fall_transition | early | 1.193 | 1.254 (1.242 to 1.266) | 1.208 (1.102 to 1.315) | -0.061 | -4.87 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | inside | 0.08780345 | 0.00850653 | fall_transition | late | 1.289 | 1.298 (1.285 to 1.312) | 1.255 (1.128 to 1.384) | -0.010 | -0.75 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | cell_rise | early | 59.480 | 60.082 (59.928 to 60.240) | 57.640 (52.091 to 62.822) | -0.603 | -1.00 | 6.008 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | cell_rise | late | 61.386 | 60.803 (60.578 to 61.009) | 62.459 (55.000 to 69.143) | 0.583 | 0.96 | 6.080 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | cell_fall | early | 58.030 | 58.645 (58.437 to 58.872) | 56.919 (50.963 to 62.092) | -0.615 | -1.05 | 5.865 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | cell_fall | late | 59.797 | 59.499 (59.247 to 59.743) | 63.415 (55.691 to 70.267) | 0.298 | 0.50 | 5.950 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | rise_transition | early | 17.904 | 17.902 (17.817 to 17.990) | 18.676 (16.832 to 20.414) | 0.002 | 0.01 | 1.790 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | rise_transition | late | 18.343 | 18.370 (18.284 to 18.464) | 17.835 (16.030 to 19.585) | -0.027 | -0.15 | 1.837 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | fall_transition | early | 13.712 | 13.482 (13.342 to 13.633) | 14.075 (12.556 to 15.437) | 0.230 | 1.71 | 1.348 | pass |
| dfrtp_2 | CLK->Q rising_edge | last interval | 1.0753715 | 0.215964 | fall_transition | late | 14.298 | 14.181 (14.052 to 14.309) | 13.091 (11.691 to 14.388) | 0.117 | 0.82 | 1.418 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | cell_rise | early | 13.049 | 13.473 (13.358 to 13.600) | 12.697 (11.400 to 13.925) | -0.424 | -3.14 | 1.347 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | cell_rise | late | 14.295 | 14.115 (13.987 to 14.238) | 13.689 (12.363 to 14.990) | 0.180 | 1.27 | 1.412 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | cell_fall | early | 10.119 | 10.211 (10.130 to 10.293) | 10.010 (8.915 to 11.048) | -0.092 | -0.90 | 1.021 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | cell_fall | late | 10.701 | 10.610 (10.468 to 10.754) | 11.304 (9.778 to 12.690) | 0.091 | 0.86 | 1.061 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | rise_transition | early | 0.875 | 0.927 (0.911 to 0.944) | 0.926 (0.822 to 1.023) | -0.053 | -5.67 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | rise_transition | late | 1.039 | 1.014 (0.997 to 1.032) | 1.039 (0.914 to 1.157) | 0.026 | 2.54 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | fall_transition | early | 0.961 | 0.968 (0.947 to 0.988) | 0.933 (0.845 to 1.020) | -0.007 | -0.77 | 0.500 | pass |
| dfrtp_2 | CLK->Q rising_edge | smallest load | 0.08780345 | 0.0005 | fall_transition | late | 0.990 | 1.000 (0.974 to 1.026) | 0.975 (0.873 to 1.082) | -0.010 | -1.00 | 0.500 | pass |
| dfrtp_2 | RESET_B->Q clear | inside | 0.08780345 | 0.00850653 | cell_fall | early | 8.179 | 8.187 (8.087 to 8.296) | 8.427 (7.333 to 9.264) | -0.008 | -0.10 | 0.819 | pass |
| dfrtp_2 | RESET_B->Q clear | inside | 0.08780345 | 0.00850653 | cell_fall | late | 8.572 | 8.578 (8.487 to 8.668) | 7.766 (6.904 to 8.525) | -0.005 | -0.06 | 0.858 | pass |
| dfrtp_2 | RESET_B->Q clear | inside | 0.08780345 | 0.00850653 | fall_transition | early | 1.586 | 1.625 (1.597 to 1.656) | 1.605 (1.392 to 1.760) | -0.039 | -2.43 | 0.500 | pass |
| dfrtp_2 | RESET_B->Q clear | inside | 0.08780345 | 0.00850653 | fall_transition | late | 1.623 | 1.724 (1.693 to 1.756) | 1.449 (1.286 to 1.604) | -0.101 | -5.88 | 0.500 | pass |
| dfrtp_2 | RESET_B->Q clear | last interval | 1.28768575 | 0.26912 | cell_fall | early | 25.572 | 25.023 (24.762 to 25.276) | 26.253 (22.981 to 29.141) | 0.549 | 2.19 | 2.502 | pass |
| dfrtp_2 | RESET_B->Q clear | last interval | 1.28768575 | 0.26912 | cell_fall | late | 25.623 | 25.213 (25.002 to 25.416) | 23.066 (20.662 to 25.217) | 0.410 | 1.63 | 2.521 | pass |
| dfrtp_2 | RESET_B->Q clear | last interval | 1.28768575 | 0.26912 | fall_transition | early | 17.416 | 16.908 (16.724 to 17.100) | 17.672 (15.779 to 19.301) | 0.508 | 3.00 | 1.691 | pass |
| dfrtp_2 | RESET_B->Q clear | last interval | 1.28768575 | 0.26912 | fall_transition | late | 18.363 | 17.769 (17.608 to 17.919) | 16.386 (14.633 to 18.005) | 0.594 | 3.35 | 1.777 | pass |
| dfrtp_2 | RESET_B->Q clear | smallest load | 0.08780345 | 0.0005 | cell_fall | early | 7.277 | 7.206 (7.112 to 7.313) | 7.453 (6.487 to 8.192) | 0.071 | 0.98 | 0.721 | pass |
| dfrtp_2 | RESET_B->Q clear | smallest load | 0.08780345 | 0.0005 | cell_fall | late | 7.585 | 7.580 (7.487 to 7.669) | 6.946 (6.177 to 7.618) | 0.005 | 0.07 | 0.758 | pass |
| dfrtp_2 | RESET_B->Q clear | smallest load | 0.08780345 | 0.0005 | fall_transition | early | 1.176 | 1.179 (1.156 to 1.204) | 1.139 (0.981 to 1.257) | -0.003 | -0.26 | 0.500 | pass |
| dfrtp_2 | RESET_B->Q clear | smallest load | 0.08780345 | 0.0005 | fall_transition | late | 1.216 | 1.258 (1.229 to 1.288) | 1.053 (0.933 to 1.154) | -0.042 | -3.37 | 0.500 | pass |

## Surrogate and mean at each point

The residual sigma is the sigma over the samples of the value less the surrogate on the same draws. The smaller it is against the plain sigma, the narrower the paired interval. The mean shift is the samples' mean less the nominal of the same deck with mismatch off. The steps figure is what the sensitivity path writes at the point, the root-sum-square of the one-sided steps. Because the surrogate is made from the same steps, the steps figure less the surrogate's own semi-deviation shows what the root-sum-square rule alone gains or loses. The state is the side state the slowest nominal picked (- for an arc with one state).

| cell | arc | place | table | state | residual sigma ps | mean ps | nominal ps | mean shift ps | late steps - surrogate ps | early steps - surrogate ps |
|---|---|---|---|---|---:|---:|---:|---:|---:|---:|
| clkbuf_4 | A->X combinational | inside | cell_rise | - | 0.282 | 142.778 | 142.642 | 0.136 | 0.223 | -0.319 |
| clkbuf_4 | A->X combinational | inside | cell_fall | - | 0.124 | 170.656 | 170.931 | -0.276 | -0.041 | 0.023 |
| clkbuf_4 | A->X combinational | inside | rise_transition | - | 0.060 | 46.834 | 46.718 | 0.116 | 0.043 | -0.054 |
| clkbuf_4 | A->X combinational | inside | fall_transition | - | 0.045 | 41.223 | 41.188 | 0.036 | 0.069 | -0.079 |
| clkbuf_4 | A->X combinational | last interval | cell_rise | - | 0.773 | 962.933 | 963.160 | -0.228 | 0.520 | -1.318 |
| clkbuf_4 | A->X combinational | last interval | cell_fall | - | 1.119 | 1022.936 | 1023.582 | -0.646 | 0.158 | -0.320 |
| clkbuf_4 | A->X combinational | last interval | rise_transition | - | 0.100 | 907.749 | 905.852 | 1.897 | 0.069 | -0.028 |
| clkbuf_4 | A->X combinational | last interval | fall_transition | - | 0.966 | 586.518 | 588.794 | -2.276 | 0.196 | -0.475 |
| clkbuf_4 | A->X combinational | smallest load | cell_rise | - | 0.251 | 115.842 | 115.755 | 0.086 | 0.198 | -0.286 |
| clkbuf_4 | A->X combinational | smallest load | cell_fall | - | 0.131 | 144.763 | 145.042 | -0.279 | -0.032 | 0.018 |
| clkbuf_4 | A->X combinational | smallest load | rise_transition | - | 0.055 | 21.972 | 21.884 | 0.088 | 0.060 | -0.073 |
| clkbuf_4 | A->X combinational | smallest load | fall_transition | - | 0.049 | 23.143 | 23.056 | 0.087 | 0.020 | -0.022 |
| dfrtp_2 | CLK->Q rising_edge | inside | cell_rise | RESET_B=1 | 0.576 | 393.104 | 392.878 | 0.225 | 0.484 | -0.658 |
| dfrtp_2 | CLK->Q rising_edge | inside | cell_fall | RESET_B=1 | 0.457 | 449.678 | 449.413 | 0.265 | 0.225 | -0.332 |
| dfrtp_2 | CLK->Q rising_edge | inside | rise_transition | RESET_B=1 | 0.068 | 71.395 | 71.184 | 0.211 | 0.061 | -0.072 |
| dfrtp_2 | CLK->Q rising_edge | inside | fall_transition | RESET_B=1 | 0.081 | 58.309 | 58.123 | 0.186 | 0.049 | -0.075 |
| dfrtp_2 | CLK->Q rising_edge | last interval | cell_rise | RESET_B=1 | 0.847 | 1331.775 | 1332.557 | -0.782 | 0.473 | -1.101 |
| dfrtp_2 | CLK->Q rising_edge | last interval | cell_fall | RESET_B=1 | 0.888 | 983.533 | 985.691 | -2.158 | 0.406 | -1.002 |
| dfrtp_2 | CLK->Q rising_edge | last interval | rise_transition | RESET_B=1 | 0.313 | 1148.558 | 1146.829 | 1.729 | 0.155 | -0.155 |
| dfrtp_2 | CLK->Q rising_edge | last interval | fall_transition | RESET_B=1 | 0.490 | 471.594 | 472.402 | -0.808 | 0.223 | -0.134 |
| dfrtp_2 | CLK->Q rising_edge | smallest load | cell_rise | RESET_B=1 | 0.541 | 347.552 | 347.452 | 0.099 | 0.450 | -0.616 |
| dfrtp_2 | CLK->Q rising_edge | smallest load | cell_fall | RESET_B=1 | 0.477 | 409.030 | 408.775 | 0.255 | 0.229 | -0.322 |
| dfrtp_2 | CLK->Q rising_edge | smallest load | rise_transition | RESET_B=1 | 0.068 | 30.554 | 30.429 | 0.125 | 0.068 | -0.082 |
| dfrtp_2 | CLK->Q rising_edge | smallest load | fall_transition | RESET_B=1 | 0.161 | 33.917 | 33.915 | 0.002 | 0.001 | -0.002 |
| dfrtp_2 | RESET_B->Q clear | inside | cell_fall | CLK=0 D=0 | 0.330 | 268.183 | 268.013 | 0.171 | 0.078 | -0.218 |
| dfrtp_2 | RESET_B->Q clear | inside | fall_transition | CLK=0 D=0 | 0.200 | 62.387 | 62.184 | 0.203 | 0.076 | -0.106 |
| dfrtp_2 | RESET_B->Q clear | last interval | cell_fall | CLK=1 D=1 | 1.357 | 1235.494 | 1236.475 | -0.980 | -0.063 | -0.197 |
| dfrtp_2 | RESET_B->Q clear | last interval | fall_transition | CLK=1 D=1 | 0.644 | 576.535 | 577.505 | -0.970 | 0.287 | -0.173 |
| dfrtp_2 | RESET_B->Q clear | smallest load | cell_fall | CLK=0 D=1 | 0.361 | 225.248 | 225.166 | 0.082 | 0.048 | -0.169 |
| dfrtp_2 | RESET_B->Q clear | smallest load | fall_transition | CLK=0 D=0 | 0.153 | 35.684 | 35.599 | 0.084 | 0.007 | -0.030 |

## Error histograms

Every judged value is counted once, delays apart from transitions. A value on the edge between two bins is counted in the bin above it, except that an error of exactly the bound is within it, as in the gate.

| error / bound | delays | transitions |
|---|---:|---:|
| below -1 | 0 | 0 |
| -1 to -0.75 | 0 | 0 |
| -0.75 to -0.5 | 0 | 0 |
| -0.5 to -0.25 | 3 | 1 |
| -0.25 to 0 | 10 | 19 |
| 0 to 0.25 | 17 | 8 |
| 0.25 to 0.5 | 0 | 2 |
| 0.5 to 0.75 | 0 | 0 |
| 0.75 to 1 | 0 | 0 |
| above 1 | 0 | 0 |

| error % of estimate | delays | transitions |
|---|---:|---:|
| below -20 | 0 | 0 |
| -20 to -10 | 0 | 1 |
| -10 to -5 | 0 | 4 |
| -5 to -2.5 | 3 | 3 |
| -2.5 to 0 | 10 | 12 |
| 0 to 2.5 | 17 | 4 |
| 2.5 to 5 | 0 | 6 |
| 5 to 10 | 0 | 0 |
| 10 to 20 | 0 | 0 |
| 20 or more | 0 | 0 |

## Mean at the smallest load

At each arc's smallest-load point the Monte Carlo mean of every delay and transition is held to the written nominal, interpolated from the written table. The Monte Carlo decks include the extracted netlist verbatim while the nominal tables come through the characteriser's netlist reader, so a transistor read at the wrong size shows up here. The bound is 3 sigma/sqrt(n) plus 2% of the written nominal, for n samples. The deck nominal is the Monte Carlo deck run with mismatch off.

| cell | arc | slew | load | table | written ps | mean ps | sigma ps | samples | deck nominal ps | error ps | error % | bound ps | verdict |
|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| clkbuf_4 | A->X combinational | 0.08780345 | 0.0005 | cell_rise | 115.823 | 115.842 | 7.006 | 200 | 115.755 | 0.019 | 0.02 | 3.803 | pass |
| clkbuf_4 | A->X combinational | 0.08780345 | 0.0005 | cell_fall | 145.155 | 144.763 | 2.920 | 200 | 145.042 | -0.392 | -0.27 | 3.522 | pass |
| clkbuf_4 | A->X combinational | 0.08780345 | 0.0005 | rise_transition | 21.952 | 21.972 | 0.956 | 200 | 21.884 | 0.020 | 0.09 | 0.642 | pass |
| clkbuf_4 | A->X combinational | 0.08780345 | 0.0005 | fall_transition | 23.058 | 23.143 | 0.396 | 200 | 23.056 | 0.085 | 0.37 | 0.545 | pass |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.0005 | cell_rise | 347.361 | 347.552 | 13.202 | 200 | 347.452 | 0.191 | 0.05 | 9.748 | pass |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.0005 | cell_fall | 408.689 | 409.030 | 10.677 | 200 | 408.775 | 0.340 | 0.08 | 10.439 | pass |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.0005 | rise_transition | 30.431 | 30.554 | 0.984 | 200 | 30.429 | 0.123 | 0.40 | 0.817 | pass |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.0005 | fall_transition | 33.911 | 33.917 | 0.954 | 200 | 33.915 | 0.006 | 0.02 | 0.881 | pass |
| dfrtp_2 | RESET_B->Q clear | 0.08780345 | 0.0005 | cell_fall | 225.394 | 225.248 | 7.204 | 200 | 225.166 | -0.146 | -0.06 | 6.036 | pass |
| dfrtp_2 | RESET_B->Q clear | 0.08780345 | 0.0005 | fall_transition | 35.595 | 35.684 | 1.096 | 200 | 35.599 | 0.088 | 0.25 | 0.944 | pass |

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
