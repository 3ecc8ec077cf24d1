# Sensitivity sigma and LVF

Each transistor's delvto is stepped to its nominal plus and minus k sigma, one run each, at every grid point of every arc, and the nominal run goes with them. The late sigma is the root-sum-square of each device's larger push-out over k, the early sigma the same of its larger pull-in, for the delay and for the transition. The threshold sigma is the kit's delvto law for nfet_01v8, pfet_01v8 and pfet_01v8_hvt, and the device table's threshold equivalent at 1.8 V for special_nfet_01v8. Where a `when` allows several side states, the slowest state of the nominal table is run.

Run: `utsig run --full --jobs 8` at commit 81e2f9d on this machine (8 cores), 2026-12-21, 16 minutes; 13513 runs simulated and 16 taken from the cache.

## Screen

A device whose two steps both move a value by less than three noise widths is left out of that value. The kept variance is the least over the arc's points.

```
sky130_fd_sc_hd__clkbuf_4 sensitivity: k = 1, 10 devices, screen 0.0120 ps for delays and 0.0243 ps for transitions (three noise widths); a device is left out where both its steps stay under it
arc                          table            points  kept variance  devices        sigma early ps         sigma late ps
A->X combinational           cell_rise            63       0.999997     9/10       5.059 to 76.751       5.766 to 79.462
A->X combinational           cell_fall            63       0.999994     9/10       3.034 to 33.855       2.956 to 34.605
A->X combinational           rise_transition      63       0.990252     7/10       0.231 to 15.216       0.227 to 15.449
A->X combinational           fall_transition      63       0.955373     5/10       0.072 to 34.426       0.174 to 35.358
sky130_fd_sc_hd__dfrtp_2 sensitivity: k = 1, 30 devices, screen 0.0120 ps for delays and 0.0243 ps for transitions (three noise widths); a device is left out where both its steps stay under it
arc                          table            points  kept variance  devices        sigma early ps         sigma late ps
CLK->Q rising_edge           cell_rise            49       0.999999    19/30      11.977 to 79.744      13.273 to 82.378
CLK->Q rising_edge           cell_fall            49       0.999997    20/30       8.698 to 78.140       9.341 to 80.722
CLK->Q rising_edge           rise_transition      49       0.997253     9/30       0.860 to 26.651       1.024 to 27.321
CLK->Q rising_edge           fall_transition      49       0.998422     5/30       0.958 to 20.712       0.987 to 21.565
RESET_B->Q clear             cell_fall            63       0.999993    10/30       6.985 to 28.923       7.305 to 28.858
RESET_B->Q clear             fall_transition      63       0.994953    10/30       0.632 to 20.717       0.630 to 21.523
```

## Sigma over the nominal

At the first, middle and last grid point of each arc (slew in ns, load in pF), late and early sigma as a share of the nominal value.

| cell | arc | table | slew | load | nominal ps | late % | early % |
|---|---|---|---:|---:|---:|---:|---:|
| clkbuf_4 | A->X combinational | cell_rise | 0.01 | 0.0005 | 87.32 | 6.604 | 5.794 |
| clkbuf_4 | A->X combinational | cell_fall | 0.01 | 0.0005 | 110.41 | 2.677 | 2.748 |
| clkbuf_4 | A->X combinational | rise_transition | 0.01 | 0.0005 | 21.89 | 4.897 | 4.180 |
| clkbuf_4 | A->X combinational | fall_transition | 0.01 | 0.0005 | 23.05 | 1.937 | 1.694 |
| clkbuf_4 | A->X combinational | cell_rise | 0.282311 | 0.0160823 | 218.64 | 7.646 | 7.512 |
| clkbuf_4 | A->X combinational | cell_fall | 0.282311 | 0.0160823 | 270.63 | 1.731 | 1.734 |
| clkbuf_4 | A->X combinational | rise_transition | 0.282311 | 0.0160823 | 63.30 | 0.836 | 0.947 |
| clkbuf_4 | A->X combinational | fall_transition | 0.282311 | 0.0160823 | 50.98 | 2.109 | 1.714 |
| clkbuf_4 | A->X combinational | cell_rise | 1.5 | 0.517283 | 1305.63 | 6.086 | 5.878 |
| clkbuf_4 | A->X combinational | cell_fall | 1.5 | 0.517283 | 1303.27 | 2.655 | 2.598 |
| clkbuf_4 | A->X combinational | rise_transition | 1.5 | 0.517283 | 1370.54 | 1.125 | 1.110 |
| clkbuf_4 | A->X combinational | fall_transition | 1.5 | 0.517283 | 887.84 | 3.969 | 3.869 |
| dfrtp_2 | CLK->Q rising_edge | cell_rise | 0.01 | 0.0005 | 318.99 | 4.161 | 3.755 |
| dfrtp_2 | CLK->Q rising_edge | cell_fall | 0.01 | 0.0005 | 380.72 | 2.453 | 2.285 |
| dfrtp_2 | CLK->Q rising_edge | rise_transition | 0.01 | 0.0005 | 30.42 | 3.430 | 2.884 |
| dfrtp_2 | CLK->Q rising_edge | fall_transition | 0.01 | 0.0005 | 33.91 | 2.922 | 2.838 |
| dfrtp_2 | CLK->Q rising_edge | cell_rise | 0.122474 | 0.012694 | 423.74 | 3.685 | 3.375 |
| dfrtp_2 | CLK->Q rising_edge | cell_fall | 0.122474 | 0.012694 | 475.72 | 2.545 | 2.406 |
| dfrtp_2 | CLK->Q rising_edge | rise_transition | 0.122474 | 0.012694 | 91.29 | 1.633 | 1.502 |
| dfrtp_2 | CLK->Q rising_edge | fall_transition | 0.122474 | 0.012694 | 67.60 | 2.107 | 1.901 |
| dfrtp_2 | CLK->Q rising_edge | cell_rise | 1.5 | 0.322276 | 1753.05 | 4.699 | 4.549 |
| dfrtp_2 | CLK->Q rising_edge | cell_fall | 1.5 | 0.322276 | 1183.46 | 6.821 | 6.603 |
| dfrtp_2 | CLK->Q rising_edge | rise_transition | 1.5 | 0.322276 | 1704.32 | 1.602 | 1.563 |
| dfrtp_2 | CLK->Q rising_edge | fall_transition | 1.5 | 0.322276 | 693.98 | 3.105 | 2.984 |
| dfrtp_2 | RESET_B->Q clear | cell_fall | 0.01 | 0.0005 | 192.13 | 3.802 | 3.635 |
| dfrtp_2 | RESET_B->Q clear | fall_transition | 0.01 | 0.0005 | 35.55 | 3.440 | 3.264 |
| dfrtp_2 | RESET_B->Q clear | cell_fall | 0.282311 | 0.012694 | 373.72 | 2.638 | 2.514 |
| dfrtp_2 | RESET_B->Q clear | fall_transition | 0.282311 | 0.012694 | 72.97 | 2.436 | 2.454 |
| dfrtp_2 | RESET_B->Q clear | cell_fall | 1.5 | 0.322276 | 1390.87 | 2.075 | 2.079 |
| dfrtp_2 | RESET_B->Q clear | fall_transition | 1.5 | 0.322276 | 689.43 | 3.122 | 3.002 |

## Cost

Runs of each cell's sigma stage over its arc-points (each arc's grid points; a point whose tables take two side states counts twice), and worker CPU seconds per run over the runs that ngspice ran (results served from the cache are left out of the mean).

| cell | devices | arc-points | jobs | jobs per arc-point | runs | cache hits | CPU s per run | CPU s per arc-point | wall s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| clkbuf_4 | 10 | 63 | 1387 | 22.0 | 1387 | 0 | 0.163 | 3.6 | 41 |
| dfrtp_2 | 30 | 142 | 8805 | 62.0 | 8791 | 14 | 0.555 | 34.4 | 634 |

## Hand check

At one point of each cell, each device's step differences D+ - D0 and D- - D0 (ns, as computed), k, and the early and late sigma the library holds there. Recomputed by hand, sqrt(sum of max(D+ - D0, D- - D0, 0)^2)/k must give the written late, and the same of the pull-ins the written early.

### sky130_fd_sc_hd__clkbuf_4 A->X combinational cell_rise

slew 0.282311 ns, load 0.0160823 pF, k 1, D0 0.21863973348446752 ns, screen 0.000011999999999999999 ns, written late 0.01671710021, written early 0.01642489172

| device | kept | D+ - D0 ns | D- - D0 ns |
|---|---|---:|---:|
| X0 | yes | 3.7978117332498895e-5 | -3.277149620872777e-5 |
| X1 | yes | -9.098279694422229e-5 | 9.312810455103238e-5 |
| X2 | yes | -9.097895901011288e-5 | 9.312679993994655e-5 |
| X3 | yes | -3.1693019794817867e-4 | 3.2305274184968313e-4 |
| X4 | yes | -9.205215335719719e-5 | 8.71802493815077e-5 |
| X5 | yes | 1.6703581797685135e-2 | -1.64115425213687e-2 |
| X6 | yes | -3.185368984159609e-4 | 3.23394868160215e-4 |
| X7 | yes | -9.205286780361588e-5 | 8.718033237201106e-5 |
| X8 | yes | -3.1693166313506715e-4 | 3.230542100011724e-4 |
| X9 | yes | -3.1844541663636483e-4 | 3.2325644115166474e-4 |

### sky130_fd_sc_hd__dfrtp_2 CLK->Q rising_edge cell_rise

slew 0.122474 ns, load 0.012694 pF, k 1, D0 0.4237418355901999 ns, screen 0.000011999999999999999 ns, written late 0.01561534027, written early 0.01429948201

| device | kept | D+ - D0 ns | D- - D0 ns |
|---|---|---:|---:|
| X0 | no | 1.124055023726811e-5 | -5.582527623892997e-6 |
| X1 | yes | 1.2651618587977698e-4 | -1.2782867455363167e-4 |
| X2 | yes | -9.832949136173719e-5 | 1.0722683319169812e-4 |
| X3 | yes | 1.1859978120677406e-2 | -1.0705016383848853e-2 |
| X4 | yes | 9.120397477829778e-5 | -9.7333371650965e-5 |
| X5 | yes | -9.635729303294482e-4 | 9.800375007477102e-4 |
| X6 | no | -1.238067963926781e-6 | -2.0747436301205013e-6 |
| X7 | no | 5.3796103299808e-7 | 2.5518825513826116e-6 |
| X8 | yes | -9.635050382111876e-4 | 9.778656062421343e-4 |
| X9 | no | 3.571018864390041e-6 | -7.293551328113601e-6 |
| X10 | no | -2.7912783195915836e-11 | 2.4573232337843365e-11 |
| X11 | no | -5.065899160716647e-7 | -2.851472304388203e-7 |
| X12 | yes | -1.8052792196265877e-4 | 1.725102132010825e-4 |
| X13 | yes | -3.699695660665525e-3 | 3.9531681483384595e-3 |
| X14 | yes | 3.229442640566016e-3 | -2.7978966925785165e-3 |
| X15 | yes | -6.911052387037486e-5 | 5.9288526180700796e-5 |
| X16 | no | 3.909731247087045e-7 | 1.778099017024637e-6 |
| X17 | yes | -4.009587639874912e-5 | 3.0255370260967585e-5 |
| X18 | yes | 8.818712712266308e-5 | -8.307468016754971e-5 |
| X19 | yes | 1.8767706079875213e-4 | -1.9296304963556388e-4 |
| X20 | no | -1.1537406323092192e-6 | 1.4074760139592968e-6 |
| X21 | yes | 1.503637622884968e-5 | -6.697270751754303e-6 |
| X22 | no | 2.4277944114525774e-6 | -1.7544419955717316e-7 |
| X23 | no | 3.256151050068379e-6 | -6.9559115704609376e-6 |
| X24 | yes | -1.0044058304520265e-4 | 1.0753662035434264e-4 |
| X25 | yes | 3.1700432908232656e-5 | -2.9692589334773256e-5 |
| X26 | yes | -6.626074231713686e-5 | 6.93069109752864e-5 |
| X27 | no | 3.919738012558849e-6 | -1.5888661240581747e-6 |
| X28 | yes | 8.641990511308928e-3 | -8.124844701843714e-3 |
| X29 | yes | -5.982653487329737e-4 | 6.258014228934794e-4 |

