# Utsig device layer at tt

The device layer measures the drain current of single transistors at |Vds| = 1.8 V and |Vgs| of 0.6, 0.9, 1.2, 1.5, 1.8 V, nominal and over 200 Monte Carlo samples of the kit's tt_mm section (seeds 20261219 to 20261418). Each sample reads back every instance's draw before the sweep: delvto for nfet_01v8, pfet_01v8 and pfet_01v8_hvt, and the model card's vth0, voff and toxe for special_nfet_01v8. sigma(Id) is the paired estimate: the sigma of a linear surrogate in the draws under the kit's own law, plus the Monte Carlo's difference from that surrogate over the same samples. sigma_Vt,eff is sigma(Id)/gm, with gm from the nominal sweep.

Made by `utsig report --device` (src/device/report.rs) from build/device/lut.json of the run: commit 0d82c50, `utsig device --jobs 6` (taskset -c 2-7), 2026-12-20, its nominal job served from the cache of a run at e2dfd0b on 4 workers whose printed tables were the same. Nothing here was typed in.

## The kit's laws against the Monte Carlo at the cells' sizes

The kit's sigma is its own expression at the size. The read-back sigma is that of the 200 draws, with its 95% chi-square interval.

| device | W um | L um | transistors | draw | kit sigma | read-back sigma | 95% interval |
|---|---:|---:|---:|---|---:|---:|---|
| nfet_01v8 | 0.42 | 0.15 | 50 | delvto | 55.446 mV | 52.319 mV | 47.645 to 58.018 |
| nfet_01v8 | 0.64 | 0.15 | 3 | delvto | 32.771 mV | 33.247 mV | 30.277 to 36.869 |
| nfet_01v8 | 0.65 | 0.15 | 16 | delvto | 32.193 mV | 31.707 mV | 28.875 to 35.161 |
| pfet_01v8_hvt | 0.42 | 0.15 | 32 | delvto | 21.913 mV | 22.162 mV | 20.182 to 24.576 |
| pfet_01v8_hvt | 0.64 | 0.15 | 30 | delvto | 17.751 mV | 18.793 mV | 17.114 to 20.840 |
| pfet_01v8_hvt | 0.75 | 0.15 | 2 | delvto | 16.398 mV | 16.644 mV | 15.157 to 18.457 |
| pfet_01v8_hvt | 0.84 | 0.15 | 1 | delvto | 15.494 mV | 14.838 mV | 13.512 to 16.454 |
| pfet_01v8_hvt | 1 | 0.15 | 21 | delvto | 14.201 mV | 13.629 mV | 12.412 to 15.114 |
| special_nfet_01v8 | 0.36 | 0.15 | 16 | toxe | 61.458 pm | 59.136 pm | 53.853 to 65.577 |
| special_nfet_01v8 | 0.36 | 0.15 | 16 | vth0 | 14.442 mV | 13.720 mV | 12.495 to 15.215 |
| special_nfet_01v8 | 0.36 | 0.15 | 16 | voff | 30.123 mV | 31.611 mV | 28.787 to 35.054 |
| special_nfet_01v8 | 0.39 | 0.15 | 1 | toxe | 59.047 pm | 59.521 pm | 54.204 to 66.005 |
| special_nfet_01v8 | 0.39 | 0.15 | 1 | vth0 | 13.875 mV | 13.979 mV | 12.730 to 15.501 |
| special_nfet_01v8 | 0.39 | 0.15 | 1 | voff | 28.941 mV | 29.903 mV | 27.231 to 33.160 |

## sigma_Vt,eff at the cells' sizes

Paired estimate of sigma(Id)/gm in mV at each |Vgs|, then at 1.8 V the plain estimate with its chi-square interval, sigma(Id)/Id, the threshold equivalent sigma(Id)/|dId/dVth| with its interval, and the kit's law of the threshold draw (delvto, or vth0 of special_nfet_01v8). The equivalent is the threshold step that moves Id as much as the draws do; it differs from sigma(Id)/gm because a threshold shift also moves the mobility degradation. For the continuous models it equals the kit's law, and for special_nfet_01v8 it is larger by what voff and toxe add.

| device | W um | L um | 0.6 V | 0.9 V | 1.2 V | 1.5 V | 1.8 V | plain at 1.8 V | 95% interval | sigma(Id)/Id % | equivalent mV | 95% interval | kit law mV |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|---:|---|---:|
| nfet_01v8 | 0.42 | 0.15 | 103.81 | 57.88 | 62.99 | 68.22 | 73.55 | 69.40 | 63.20 to 76.96 | 7.64 | 55.45 | 55.33 to 55.58 | 55.45 |
| nfet_01v8 | 0.64 | 0.15 | 45.23 | 33.88 | 35.83 | 38.26 | 40.88 | 41.47 | 37.77 to 45.99 | 4.31 | 32.77 | 32.73 to 32.81 | 32.77 |
| nfet_01v8 | 0.65 | 0.15 | 44.69 | 33.55 | 35.22 | 37.55 | 40.09 | 39.49 | 35.96 to 43.79 | 4.23 | 32.19 | 32.16 to 32.23 | 32.19 |
| pfet_01v8_hvt | 0.42 | 0.15 | 22.10 | 19.91 | 18.45 | 20.23 | 25.87 | 26.17 | 23.83 to 29.02 | 3.66 | 21.91 | 21.91 to 21.92 | 21.91 |
| pfet_01v8_hvt | 0.64 | 0.15 | 17.08 | 15.75 | 14.82 | 16.38 | 21.05 | 22.28 | 20.29 to 24.71 | 2.86 | 17.75 | 17.74 to 17.76 | 17.75 |
| pfet_01v8_hvt | 0.75 | 0.15 | 15.58 | 14.57 | 13.80 | 15.30 | 19.67 | 19.97 | 18.18 to 22.14 | 2.65 | 16.40 | 16.39 to 16.40 | 16.40 |
| pfet_01v8_hvt | 0.84 | 0.15 | 14.42 | 13.75 | 13.12 | 14.58 | 18.74 | 17.95 | 16.35 to 19.90 | 2.52 | 15.49 | 15.49 to 15.50 | 15.49 |
| pfet_01v8_hvt | 1 | 0.15 | 13.15 | 12.63 | 12.14 | 13.53 | 17.39 | 16.69 | 15.20 to 18.51 | 2.33 | 14.20 | 14.20 to 14.20 | 14.20 |
| special_nfet_01v8 | 0.36 | 0.15 | 30.86 | 23.08 | 25.13 | 28.44 | 31.86 | 31.89 | 29.04 to 35.37 | 3.14 | 23.47 | 23.37 to 23.56 | 14.44 |
| special_nfet_01v8 | 0.39 | 0.15 | 31.36 | 21.79 | 23.75 | 26.93 | 30.17 | 30.35 | 27.64 to 33.66 | 2.99 | 22.41 | 22.35 to 22.48 | 13.88 |

## The table at sizes it never saw

`utsig check device-lut` interpolates the grid at each unseen size and compares it with the Monte Carlo there, for sigma_Vt,eff and for the threshold equivalent sigma(Id)/|dId/dVth|; the bound is 10%. The Pelgrom line's error at the same size is printed beside it and is not judged. sigma(Id)/Id is given at grid sizes only.

| device | W um | L um | Vgs V | sigma_Vt,eff table mV | Monte Carlo mV | error % | equivalent table mV | Monte Carlo mV | error % | line error % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| nfet_01v8 | 0.53 | 0.22 | 0.6 | 30.62 | 29.12 | 5.14 | 28.47 | 27.47 | 3.60 | 26.2 |
| nfet_01v8 | 0.53 | 0.22 | 0.9 | 27.11 | 27.09 | 0.08 | 26.92 | 26.64 | 1.05 | 4.9 |
| nfet_01v8 | 0.53 | 0.22 | 1.2 | 28.80 | 28.67 | 0.45 | 26.87 | 26.62 | 0.92 | 5.1 |
| nfet_01v8 | 0.53 | 0.22 | 1.5 | 30.97 | 30.93 | 0.13 | 26.87 | 26.62 | 0.92 | 4.5 |
| nfet_01v8 | 0.53 | 0.22 | 1.8 | 33.55 | 33.68 | -0.39 | 26.87 | 26.62 | 0.92 | 3.2 |
| nfet_01v8 | 3 | 0.7 | 0.6 | 2.68 | 2.69 | -0.40 | 2.70 | 2.70 | 0.08 | -312.9 |
| nfet_01v8 | 3 | 0.7 | 0.9 | 2.72 | 2.72 | 0.10 | 2.70 | 2.69 | 0.07 | -154.7 |
| nfet_01v8 | 3 | 0.7 | 1.2 | 2.90 | 2.89 | 0.09 | 2.70 | 2.69 | 0.07 | -159.4 |
| nfet_01v8 | 3 | 0.7 | 1.5 | 3.18 | 3.18 | -0.13 | 2.70 | 2.69 | 0.07 | -155.1 |
| nfet_01v8 | 3 | 0.7 | 1.8 | 3.53 | 3.55 | -0.49 | 2.70 | 2.69 | 0.07 | -145.7 |
| pfet_01v8 | 0.53 | 0.22 | 0.6 | 16.74 | 16.48 | 1.54 | 17.34 | 17.37 | -0.17 | -0.1 |
| pfet_01v8 | 0.53 | 0.22 | 0.9 | 15.86 | 15.78 | 0.52 | 17.19 | 17.19 | 0.00 | -4.1 |
| pfet_01v8 | 0.53 | 0.22 | 1.2 | 15.54 | 15.53 | 0.08 | 17.15 | 17.15 | -0.00 | -5.3 |
| pfet_01v8 | 0.53 | 0.22 | 1.5 | 16.84 | 17.30 | -2.64 | 17.15 | 17.15 | -0.00 | -7.8 |
| pfet_01v8 | 0.53 | 0.22 | 1.8 | 19.99 | 21.52 | -7.09 | 17.15 | 17.15 | -0.00 | -11.1 |
| pfet_01v8 | 3 | 0.7 | 0.6 | 4.07 | 4.07 | -0.06 | 4.05 | 4.05 | 0.01 | 1.9 |
| pfet_01v8 | 3 | 0.7 | 0.9 | 4.06 | 4.06 | 0.04 | 4.05 | 4.05 | 0.00 | 10.7 |
| pfet_01v8 | 3 | 0.7 | 1.2 | 4.08 | 4.07 | 0.19 | 4.04 | 4.04 | -0.00 | 12.3 |
| pfet_01v8 | 3 | 0.7 | 1.5 | 4.24 | 4.23 | 0.19 | 4.04 | 4.04 | -0.00 | 8.5 |
| pfet_01v8 | 3 | 0.7 | 1.8 | 4.53 | 4.54 | -0.16 | 4.04 | 4.04 | -0.00 | -1.9 |
| pfet_01v8_hvt | 0.53 | 0.22 | 0.6 | 16.45 | 15.48 | 6.32 | 16.43 | 16.33 | 0.62 | 3.1 |
| pfet_01v8_hvt | 0.53 | 0.22 | 0.9 | 15.54 | 14.97 | 3.80 | 16.23 | 16.22 | 0.07 | 0.2 |
| pfet_01v8_hvt | 0.53 | 0.22 | 1.2 | 14.84 | 14.51 | 2.28 | 16.11 | 16.11 | 0.01 | -1.5 |
| pfet_01v8_hvt | 0.53 | 0.22 | 1.5 | 16.01 | 16.14 | -0.80 | 16.11 | 16.11 | 0.00 | -3.8 |
| pfet_01v8_hvt | 0.53 | 0.22 | 1.8 | 19.34 | 20.74 | -6.73 | 16.11 | 16.11 | 0.00 | -7.6 |
| pfet_01v8_hvt | 3 | 0.7 | 0.6 | 3.83 | 3.85 | -0.41 | 3.81 | 3.80 | 0.13 | 2.0 |
| pfet_01v8_hvt | 3 | 0.7 | 0.9 | 3.82 | 3.83 | -0.17 | 3.80 | 3.80 | 0.04 | 8.0 |
| pfet_01v8_hvt | 3 | 0.7 | 1.2 | 3.83 | 3.82 | 0.37 | 3.80 | 3.80 | 0.01 | 13.9 |
| pfet_01v8_hvt | 3 | 0.7 | 1.5 | 3.96 | 3.90 | 1.48 | 3.80 | 3.80 | 0.00 | 10.7 |
| pfet_01v8_hvt | 3 | 0.7 | 1.8 | 4.18 | 4.08 | 2.55 | 3.80 | 3.80 | 0.00 | -4.7 |

## Pelgrom lines

sigma_Vt,eff = A/sqrt(W L) + B by least squares over each continuous device's grid. special_nfet_01v8 has no line, since it exists only in its bins.

| device | Vgs V | A mV um | B mV | residual rms mV | worst point W/L um | worst error % |
|---|---:|---:|---:|---:|---|---:|
| nfet_01v8 | 0.6 | 18.97 | -18.82 | 9.53 | 5/1 | -740.7 |
| nfet_01v8 | 0.9 | 13.36 | -10.70 | 3.68 | 5/1 | -387.1 |
| nfet_01v8 | 1.2 | 14.24 | -11.54 | 4.12 | 5/1 | -394.2 |
| nfet_01v8 | 1.5 | 15.22 | -12.26 | 4.50 | 5/1 | -382.4 |
| nfet_01v8 | 1.8 | 16.25 | -12.83 | 4.86 | 5/1 | -361.0 |
| pfet_01v8 | 0.6 | 5.50 | 0.36 | 0.43 | 1/0.15 | 9.8 |
| pfet_01v8 | 0.9 | 4.75 | 1.21 | 0.71 | 5/1 | 26.9 |
| pfet_01v8 | 1.2 | 4.53 | 1.45 | 0.85 | 5/1 | 31.0 |
| pfet_01v8 | 1.5 | 5.07 | 1.09 | 0.81 | 5/1 | 21.7 |
| pfet_01v8 | 1.8 | 6.56 | -0.08 | 0.64 | 1/0.15 | 11.1 |
| pfet_01v8_hvt | 0.6 | 5.37 | 0.22 | 0.54 | 5/0.15 | 7.8 |
| pfet_01v8_hvt | 0.9 | 4.86 | 0.78 | 0.49 | 5/1 | 18.6 |
| pfet_01v8_hvt | 1.2 | 4.44 | 1.28 | 0.59 | 5/1 | 30.4 |
| pfet_01v8_hvt | 1.5 | 5.01 | 0.86 | 0.42 | 5/1 | 19.0 |
| pfet_01v8_hvt | 1.8 | 6.83 | -0.82 | 0.38 | 5/1 | -18.8 |

## The sweep

| sizes | samples | ngspice runs | cache hits | model loads | workers | seconds |
|---:|---:|---:|---:|---:|---:|---:|
| 128 | 200 | 200 | 1 | 6 | 6 | 41.5 |

## Hand calculation and draws

At one size per device (the size the cells use most), sigma(Id) of the Monte Carlo against gm x sigma_Vt of the kit's law; for special_nfet_01v8 the toxe draw is added as Id x sigma(toxe)/toxe. The bound is 1 +- 0.25. The read-back draws of each device, pooled over its sizes, must be within 3 standard errors of the kit's law.

```
draws against the kit            param    sizes     pooled       3 SE  samples
sky130_fd_pr__nfet_01v8          delvto      42     0.9881     0.0232      200
sky130_fd_pr__pfet_01v8          delvto      42     0.9990     0.0232      200
sky130_fd_pr__pfet_01v8_hvt      delvto      42     0.9926     0.0232      200
sky130_fd_pr__special_nfet_01v8  toxe         2     0.9854     0.1063      200
sky130_fd_pr__special_nfet_01v8  vth0         2     0.9792     0.1063      200
sky130_fd_pr__special_nfet_01v8  voff         2     1.0413     0.1063      200

hand calculation                   W um   L um   Vgs        MC uA      hand uA        gm uS    ratio
sky130_fd_pr__nfet_01v8            0.42   0.15   1.8      13.3710      10.6823       192.66    1.252
sky130_fd_pr__pfet_01v8            0.42   0.15   1.8       2.6773       2.2379        95.92    1.196
sky130_fd_pr__pfet_01v8_hvt        0.42   0.15   1.8       2.0526       1.7188        78.44    1.194
sky130_fd_pr__special_nfet_01v8    0.36   0.15   1.8       5.7799       3.7791       181.22    1.529
```

- Listed miss: sky130_fd_pr__nfet_01v8 W 0.42 L 0.15: sigma(Id) is 1.252 of gm x sigma_Vt, a listed miss.
- Listed miss: sky130_fd_pr__special_nfet_01v8 W 0.36 L 0.15: sigma(Id) is 1.529 of gm x sigma_Vt, a listed miss.

`utsig check device-lut` passes on this table; the listed misses stand in signoff/pending.
