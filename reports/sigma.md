# Sensitivity sigma and LVF

Each transistor's delvto is stepped to its nominal plus and minus k sigma, one run each, at every grid point of every arc, and the nominal run goes with them. The late sigma is the root-sum-square of each device's larger push-out over k, the early sigma the same of its larger pull-in, for the delay and for the transition. The threshold sigma is the kit's delvto law for nfet_01v8, pfet_01v8 and pfet_01v8_hvt, and the device table's threshold equivalent at 1.8 V for special_nfet_01v8. Where a `when` allows several side states, the slowest state of the nominal table is run.

Run: `utsig run --full --jobs 8` at commit cd5769a on this machine (8 cores), 2026-12-20; the device table and the step study's 2 ps corner runs came from the cache.

## Screen

A device whose two steps both move a value by less than three noise widths is left out of that value. The kept variance is the least over the arc's points.

```
sky130_fd_sc_hd__clkbuf_4 sensitivity: k = 1, 10 devices, screen 0.0117 ps for delays and 0.0168 ps for transitions (three noise widths); a device is left out where both its steps stay under it
arc                          table            points  kept variance  devices        sigma early ps         sigma late ps
A->X combinational           cell_rise            63       0.999997     9/10       5.048 to 76.752       5.770 to 79.465
A->X combinational           cell_fall            63       0.999994     9/10       3.022 to 33.849       2.968 to 34.602
A->X combinational           rise_transition      63       0.989752     6/10       0.236 to 15.215       0.227 to 15.426
A->X combinational           fall_transition      63       0.980482     5/10       0.105 to 34.395       0.146 to 35.336
sky130_fd_sc_hd__dfrtp_2 sensitivity: k = 1, 30 devices, screen 0.0117 ps for delays and 0.0168 ps for transitions (three noise widths); a device is left out where both its steps stay under it
arc                          table            points  kept variance  devices        sigma early ps         sigma late ps
CLK->Q rising_edge           cell_rise            49       0.999999    18/30      11.976 to 79.742      13.269 to 82.380
CLK->Q rising_edge           cell_fall            49       0.999998    19/30       8.696 to 78.131       9.332 to 80.742
CLK->Q rising_edge           rise_transition      49       0.999382    10/30       0.846 to 26.641       1.016 to 27.317
CLK->Q rising_edge           fall_transition      49       0.998809     6/30       0.945 to 20.714       0.978 to 21.543
RESET_B->Q clear             cell_fall            72       0.999998    14/30       6.992 to 28.900       7.294 to 28.823
RESET_B->Q clear             fall_transition      72       0.997882     6/30       0.620 to 20.701       0.611 to 21.531
```

## Sigma over the nominal

At the first, middle and last grid point of each arc (slew in ns, load in pF), late and early sigma as a share of the nominal value.

| cell | arc | table | slew | load | nominal ps | late % | early % |
|---|---|---|---:|---:|---:|---:|---:|
| clkbuf_4 | A->X combinational | cell_rise | 0.01 | 0.0005 | 87.28 | 6.611 | 5.783 |
| clkbuf_4 | A->X combinational | cell_fall | 0.01 | 0.0005 | 110.36 | 2.689 | 2.738 |
| clkbuf_4 | A->X combinational | rise_transition | 0.01 | 0.0005 | 21.98 | 4.736 | 4.207 |
| clkbuf_4 | A->X combinational | fall_transition | 0.01 | 0.0005 | 23.07 | 2.016 | 1.704 |
| clkbuf_4 | A->X combinational | cell_rise | 0.282311 | 0.0160823 | 218.59 | 7.649 | 7.516 |
| clkbuf_4 | A->X combinational | cell_fall | 0.282311 | 0.0160823 | 270.69 | 1.726 | 1.733 |
| clkbuf_4 | A->X combinational | rise_transition | 0.282311 | 0.0160823 | 63.17 | 0.873 | 0.925 |
| clkbuf_4 | A->X combinational | fall_transition | 0.282311 | 0.0160823 | 50.90 | 2.049 | 1.735 |
| clkbuf_4 | A->X combinational | cell_rise | 1.5 | 0.517283 | 1305.52 | 6.087 | 5.879 |
| clkbuf_4 | A->X combinational | cell_fall | 1.5 | 0.517283 | 1303.22 | 2.655 | 2.597 |
| clkbuf_4 | A->X combinational | rise_transition | 1.5 | 0.517283 | 1370.51 | 1.125 | 1.109 |
| clkbuf_4 | A->X combinational | fall_transition | 1.5 | 0.517283 | 887.79 | 3.972 | 3.866 |
| dfrtp_2 | CLK->Q rising_edge | cell_rise | 0.01 | 0.0005 | 318.88 | 4.161 | 3.756 |
| dfrtp_2 | CLK->Q rising_edge | cell_fall | 0.01 | 0.0005 | 380.67 | 2.452 | 2.284 |
| dfrtp_2 | CLK->Q rising_edge | rise_transition | 0.01 | 0.0005 | 30.47 | 3.372 | 2.911 |
| dfrtp_2 | CLK->Q rising_edge | fall_transition | 0.01 | 0.0005 | 33.91 | 2.891 | 2.882 |
| dfrtp_2 | CLK->Q rising_edge | cell_rise | 0.122474 | 0.012694 | 423.66 | 3.683 | 3.373 |
| dfrtp_2 | CLK->Q rising_edge | cell_fall | 0.122474 | 0.012694 | 475.73 | 2.534 | 2.411 |
| dfrtp_2 | CLK->Q rising_edge | rise_transition | 0.122474 | 0.012694 | 91.12 | 1.630 | 1.499 |
| dfrtp_2 | CLK->Q rising_edge | fall_transition | 0.122474 | 0.012694 | 67.46 | 2.125 | 1.887 |
| dfrtp_2 | CLK->Q rising_edge | cell_rise | 1.5 | 0.322276 | 1753.01 | 4.699 | 4.549 |
| dfrtp_2 | CLK->Q rising_edge | cell_fall | 1.5 | 0.322276 | 1183.43 | 6.823 | 6.602 |
| dfrtp_2 | CLK->Q rising_edge | rise_transition | 1.5 | 0.322276 | 1704.30 | 1.603 | 1.563 |
| dfrtp_2 | CLK->Q rising_edge | fall_transition | 1.5 | 0.322276 | 693.94 | 3.105 | 2.985 |
| dfrtp_2 | RESET_B->Q clear | cell_fall | 0.01 | 0.0005 | 192.14 | 3.796 | 3.639 |
| dfrtp_2 | RESET_B->Q clear | fall_transition | 0.01 | 0.0005 | 35.55 | 3.432 | 3.287 |
| dfrtp_2 | RESET_B->Q clear | cell_fall | 0.282311 | 0.012694 | 373.82 | 2.639 | 2.514 |
| dfrtp_2 | RESET_B->Q clear | fall_transition | 0.282311 | 0.012694 | 72.96 | 2.423 | 2.471 |
| dfrtp_2 | RESET_B->Q clear | cell_fall | 1.5 | 0.322276 | 1389.11 | 2.075 | 2.080 |
| dfrtp_2 | RESET_B->Q clear | fall_transition | 1.5 | 0.322276 | 689.39 | 3.123 | 3.003 |

## Cost

Runs of each cell's sigma stage over its arc-points (each arc's grid points; a point whose tables take two side states counts twice), and worker CPU seconds per run over the runs that ngspice ran (results served from the cache are left out of the mean).

| cell | devices | arc-points | jobs | jobs per arc-point | runs | cache hits | CPU s per run | CPU s per arc-point | wall s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| clkbuf_4 | 10 | 63 | 1324 | 21.0 | 1239 | 85 | 0.610 | 12.8 | 100 |
| dfrtp_2 | 30 | 152 | 9273 | 61.0 | 8906 | 367 | 1.743 | 106.3 | 1975 |

## Hand check

At one point of each cell, each device's step differences D+ - D0 and D- - D0 (ns, as computed), k, and the early and late sigma the library holds there. Recomputed by hand, sqrt(sum of max(D+ - D0, D- - D0, 0)^2)/k must give the written late, and the same of the pull-ins the written early.

### sky130_fd_sc_hd__clkbuf_4 A->X combinational cell_rise

slew 0.282311 ns, load 0.0160823 pF, k 1, D0 0.21858596747511605 ns, screen 0.000011699999999999998 ns, written late 0.01672043134, written early 0.01642787945

| device | kept | D+ - D0 ns | D- - D0 ns |
|---|---|---:|---:|
| X0 | yes | 3.701346429110797e-5 | -3.168242306325619e-5 |
| X1 | yes | -9.292249315454026e-5 | 8.803950135774508e-5 |
| X2 | yes | -9.292216505976669e-5 | 8.803895241557558e-5 |
| X3 | yes | -3.182166232007788e-4 | 3.190157535490623e-4 |
| X4 | yes | -9.292216505965567e-5 | 8.80389524161862e-5 |
| X5 | yes | 1.670728451526063e-2 | -1.641446384631101e-2 |
| X6 | yes | -3.1823182042489684e-4 | 3.190310399583396e-4 |
| X7 | yes | -9.292221704970682e-5 | 8.803903929602286e-5 |
| X8 | yes | -3.1821808069643076e-4 | 3.190172196537999e-4 |
| X9 | yes | -3.182166232006678e-4 | 3.190157535495619e-4 |

### sky130_fd_sc_hd__dfrtp_2 CLK->Q rising_edge cell_rise

slew 0.122474 ns, load 0.012694 pF, k 1, D0 0.42365669408304235 ns, screen 0.000011699999999999998 ns, written late 0.01560154381, written early 0.01429142405

| device | kept | D+ - D0 ns | D- - D0 ns |
|---|---|---:|---:|
| X0 | no | 7.042460765493974e-6 | -6.285620174684148e-6 |
| X1 | yes | 1.2423989392701396e-4 | -1.2169316264654118e-4 |
| X2 | yes | -1.0581123363567757e-4 | 1.0459960031572457e-4 |
| X3 | yes | 1.1848942414394159e-2 | -1.0700625947520637e-2 |
| X4 | yes | 9.45738568905452e-5 | -9.496054810670396e-5 |
| X5 | yes | -9.67312392681996e-4 | 9.826967690037547e-4 |
| X6 | no | 2.439343028681762e-7 | -2.3221741474177549e-7 |
| X7 | no | -1.0859295154208581e-6 | 8.644901966503582e-7 |
| X8 | yes | -9.6731855708998e-4 | 9.827030589525387e-4 |
| X9 | no | 5.4756370127528875e-6 | -3.829258348908571e-6 |
| X10 | no | -2.8711422128679942e-11 | 2.5096702493954126e-11 |
| X11 | no | -1.1333930847734486e-6 | 8.106831520526825e-7 |
| X12 | yes | -1.805258584443581e-4 | 1.7282329042539457e-4 |
| X13 | yes | -3.6937554007113738e-3 | 3.952708534393612e-3 |
| X14 | yes | 3.2210729089244827e-3 | -2.7942637853741736e-3 |
| X15 | yes | -6.277436011226101e-5 | 6.171397617499297e-5 |
| X16 | no | -4.541833370508286e-7 | 4.6592812552592733e-7 |
| X17 | yes | -3.4081664877616547e-5 | 3.094894067112719e-5 |
| X18 | yes | 7.846631644675695e-5 | -7.82620400506806e-5 |
| X19 | yes | 1.8816689875195136e-4 | -1.893882344530251e-4 |
| X20 | no | 2.807197252707727e-6 | -2.7822616904260578e-6 |
| X21 | yes | 1.4894740837989584e-5 | -5.793544009757845e-6 |
| X22 | no | 1.3757113614953909e-7 | -1.1787180792532936e-7 |
| X23 | no | 1.861782060574857e-6 | -1.8954122426584341e-6 |
| X24 | yes | -1.0581148764549075e-4 | 1.0459990990624446e-4 |
| X25 | yes | 2.9205654312414175e-5 | -2.8567419778080527e-5 |
| X26 | yes | -6.505578465026973e-5 | 7.107612949852626e-5 |
| X27 | no | 3.2602084185651137e-6 | -3.0876453835371187e-6 |
| X28 | yes | 8.634637604717998e-3 | -8.119666894947308e-3 |
| X29 | yes | -5.985753626819856e-4 | 6.281447562436759e-4 |

