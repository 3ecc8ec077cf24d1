# Cost of one arc run

The bench in `benches/run_cost.rs` prices one clkbuf_4 A->X run (rise then fall of A, as `stimulus::arc_sequences` gives it) by the deck and the job that carry it. Every variant runs on a worker of its own, with no cache, after a first run that loads its deck. The variants are taken in turn, one run each, so that drift on the machine falls on all of them alike.

| variant | deck | job |
|---|---|---|
| sensitivity nominal | tt, netlist as read, sensitivity title | `path::point_jobs` nominal: every delvto set by `alter` |
| sensitivity steps | same | `path::point_jobs` steps in turn: every delvto set, one stepped |
| sensitivity, no alters | same | `stimulus::job` alone |
| characteriser nominal | tt, netlist as read | `stimulus::job` alone |
| verbatim tt | tt, netlist by `.include` | `stimulus::job` alone |
| Monte Carlo sample | tt_mm, netlist by `.include` | `setseed`, `mc_source`, draws read, then `stimulus::job` |
| Monte Carlo nominal | same | mismatch switch off and `reset`, then `stimulus::job` |

Every job is run in five modes. The whole run stops where the stimulus stops it. Three shortened runs stop 50 ps after the rise's last crossing, at the start of the fall's ramp, and 50 ps after the fall's last crossing. The setup run does the job's commands and an operating point in place of the transient. The shortened runs are given the whole run's largest step, because ngspice would otherwise take a fiftieth of the shorter run. The differences between the modes split the CPU of a run into its parts, and the tail is what a run spends after its last measured crossing, with the output settled. A shortened run should give the whole run's crossings, and the largest shift seen is listed.

CPU is what the worker counted on the job, in ticks of 10 ms, so the figures are means over the repeats. Rejected steps come from the worker's log. The first run CPU is everything a worker did before the repeats, with its deck load, and on the sensitivity nominal's worker it also holds the job that reads every nominal delvto.

```
taskset -c 6,7 cargo bench --bench run_cost   # UTSIG_COST_STEPS=2:20,20:120 (step ps:runs)
```

## Run

| | |
|---|---|
| commit | bdab0fc (clean tree) |
| command | `taskset -c 6,7 cargo bench --bench run_cost` |
| started | 2026-12-20 21:19 UTC |
| ended | 2026-12-20 21:32 UTC |
| cores | 6-7 |
| transient | reltol 0.0001, largest step 2 and 20 ps |

## 2 ps, gate point (slew 0.08780345 ns, load 0.01056963 pF)

Means over 20 runs of each variant and mode. The stimulus stops at 5.208 ns. On the sensitivity nominal, the rise's ramp starts at 0.200 ns and the rise ends at 0.564 ns, and the fall's ramp starts at 2.704 ns and the fall ends at 3.091 ns.

| variant | deck | delvto alters | CPU s a run | over Monte Carlo sample | points | rejected | setup CPU s | first run CPU s | deck loads |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sensitivity nominal | sensitivity | 10 | 0.268 | 0.91 | 2628 | 4.0 | 0.001 | 10.82 | 1 |
| sensitivity steps | sensitivity | 10 | 0.264 | 0.90 | 2628 | 3.7 | 0.003 | 8.34 | 1 |
| sensitivity, no alters | sensitivity | 0 | 0.258 | 0.87 | 2628 | 4.0 | 0.000 | 11.76 | 1 |
| characteriser nominal | reader tt | 0 | 0.263 | 0.89 | 2628 | 4.0 | 0.000 | 8.00 | 1 |
| verbatim tt | verbatim tt | 0 | 0.268 | 0.91 | 2628 | 4.0 | 0.002 | 9.50 | 1 |
| Monte Carlo sample | verbatim tt_mm | 0 | 0.295 | 1.00 | 2628 | 3.6 | 0.035 | 8.83 | 1 |
| Monte Carlo nominal | verbatim tt_mm | 0 | 0.310 | 1.05 | 2628 | 4.0 | 0.043 | 6.76 | 1 |

CPU of a run by part, as a share of the whole run:

| variant | setup and operating point | to the end of the rise | between the edges | fall | tail | between and tail |
|---|---:|---:|---:|---:|---:|---:|
| sensitivity nominal | 1% | 13% | 39% | 7% | 41% | 79% |
| sensitivity steps | 1% | 13% | 36% | 12% | 38% | 74% |
| sensitivity, no alters | 0% | 15% | 39% | 8% | 38% | 77% |
| characteriser nominal | 0% | 13% | 40% | 9% | 38% | 78% |
| verbatim tt | 1% | 13% | 39% | 6% | 41% | 80% |
| Monte Carlo sample | 12% | 11% | 36% | 7% | 34% | 69% |
| Monte Carlo nominal | 14% | 11% | 34% | 5% | 36% | 70% |

Accepted points by part of the whole run, rejected steps of the run cut after the fall, and the largest shift of a crossing in each shortened run against the whole run:

| variant | before the rise | rise | between | fall | tail | tail share of points | rejected, cut run | shift fs, cut after the fall | before the fall | after the rise |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sensitivity nominal | 107 | 190 | 1070 | 201 | 1060 | 40% | 4.0 | 0.000 | 0.000 | 0.000 |
| sensitivity steps | 107 | 190 | 1070 | 201 | 1060 | 40% | 3.7 | 0.000 | 0.000 | 0.000 |
| sensitivity, no alters | 107 | 190 | 1070 | 201 | 1060 | 40% | 4.0 | 0.000 | 0.000 | 0.000 |
| characteriser nominal | 107 | 190 | 1070 | 201 | 1060 | 40% | 4.0 | 0.000 | 0.000 | 0.000 |
| verbatim tt | 107 | 190 | 1070 | 201 | 1060 | 40% | 4.0 | 0.000 | 0.000 | 0.000 |
| Monte Carlo sample | 107 | 191 | 1070 | 200 | 1060 | 40% | 3.6 | 0.000 | 0.000 | 0.000 |
| Monte Carlo nominal | 107 | 190 | 1070 | 201 | 1060 | 40% | 4.0 | 0.000 | 0.000 | 0.000 |

## 2 ps, grid corner (slew 0.01 ns, load 0.0005 pF)

Means over 20 runs of each variant and mode. The stimulus stops at 4.287 ns. On the sensitivity nominal, the rise's ramp starts at 0.200 ns and the rise ends at 0.365 ns, and the fall's ramp starts at 2.243 ns and the fall ends at 2.431 ns.

| variant | deck | delvto alters | CPU s a run | over Monte Carlo sample | points | rejected | setup CPU s | first run CPU s | deck loads |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sensitivity nominal | sensitivity | 10 | 0.226 | 0.87 | 2196 | 26.0 | 0.000 | 9.05 | 1 |
| sensitivity steps | sensitivity | 10 | 0.234 | 0.91 | 2197 | 25.1 | 0.002 | 10.18 | 1 |
| sensitivity, no alters | sensitivity | 0 | 0.238 | 0.92 | 2196 | 26.0 | 0.001 | 10.37 | 1 |
| characteriser nominal | reader tt | 0 | 0.224 | 0.86 | 2196 | 26.0 | 0.002 | 9.93 | 1 |
| verbatim tt | verbatim tt | 0 | 0.230 | 0.89 | 2196 | 26.0 | 0.004 | 10.77 | 1 |
| Monte Carlo sample | verbatim tt_mm | 0 | 0.259 | 1.00 | 2197 | 24.5 | 0.030 | 10.58 | 1 |
| Monte Carlo nominal | verbatim tt_mm | 0 | 0.264 | 1.02 | 2196 | 26.0 | 0.041 | 10.66 | 1 |

CPU of a run by part, as a share of the whole run:

| variant | setup and operating point | to the end of the rise | between the edges | fall | tail | between and tail |
|---|---:|---:|---:|---:|---:|---:|
| sensitivity nominal | 0% | 14% | 38% | 9% | 39% | 77% |
| sensitivity steps | 1% | 12% | 42% | 4% | 41% | 83% |
| sensitivity, no alters | 0% | 11% | 40% | 7% | 42% | 82% |
| characteriser nominal | 1% | 11% | 43% | 6% | 39% | 82% |
| verbatim tt | 2% | 11% | 40% | 6% | 42% | 82% |
| Monte Carlo sample | 12% | 13% | 33% | 10% | 33% | 66% |
| Monte Carlo nominal | 16% | 11% | 34% | 7% | 32% | 66% |

Accepted points by part of the whole run, rejected steps of the run cut after the fall, and the largest shift of a crossing in each shortened run against the whole run:

| variant | before the rise | rise | between | fall | tail | tail share of points | rejected, cut run | shift fs, cut after the fall | before the fall | after the rise |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sensitivity nominal | 107 | 105 | 939 | 116 | 929 | 42% | 26.0 | 0.000 | 0.000 | 0.000 |
| sensitivity steps | 107 | 105 | 939 | 117 | 929 | 42% | 25.1 | 0.000 | 0.000 | 0.000 |
| sensitivity, no alters | 107 | 105 | 939 | 116 | 929 | 42% | 26.0 | 0.000 | 0.000 | 0.000 |
| characteriser nominal | 107 | 105 | 939 | 116 | 929 | 42% | 26.0 | 0.000 | 0.000 | 0.000 |
| verbatim tt | 107 | 105 | 939 | 116 | 929 | 42% | 26.0 | 0.000 | 0.000 | 0.000 |
| Monte Carlo sample | 107 | 105 | 939 | 117 | 929 | 42% | 24.5 | 0.000 | 0.000 | 0.000 |
| Monte Carlo nominal | 107 | 105 | 939 | 116 | 929 | 42% | 26.0 | 0.000 | 0.000 | 0.000 |

## 20 ps, gate point (slew 0.08780345 ns, load 0.01056963 pF)

Means over 120 runs of each variant and mode. The stimulus stops at 5.208 ns. On the sensitivity nominal, the rise's ramp starts at 0.200 ns and the rise ends at 0.564 ns, and the fall's ramp starts at 2.704 ns and the fall ends at 3.091 ns.

| variant | deck | delvto alters | CPU s a run | over Monte Carlo sample | points | rejected | setup CPU s | first run CPU s | deck loads |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sensitivity nominal | sensitivity | 10 | 0.054 | 0.66 | 373 | 51.0 | 0.002 | 10.29 | 1 |
| sensitivity steps | sensitivity | 10 | 0.051 | 0.63 | 374 | 50.0 | 0.002 | 8.58 | 1 |
| sensitivity, no alters | sensitivity | 0 | 0.051 | 0.64 | 373 | 51.0 | 0.002 | 9.79 | 1 |
| characteriser nominal | reader tt | 0 | 0.053 | 0.66 | 373 | 51.0 | 0.001 | 7.12 | 1 |
| verbatim tt | verbatim tt | 0 | 0.051 | 0.64 | 373 | 51.0 | 0.001 | 8.68 | 1 |
| Monte Carlo sample | verbatim tt_mm | 0 | 0.081 | 1.00 | 373 | 48.8 | 0.034 | 8.86 | 1 |
| Monte Carlo nominal | verbatim tt_mm | 0 | 0.092 | 1.14 | 373 | 51.0 | 0.047 | 7.89 | 1 |

CPU of a run by part, as a share of the whole run:

| variant | setup and operating point | to the end of the rise | between the edges | fall | tail | between and tail |
|---|---:|---:|---:|---:|---:|---:|
| sensitivity nominal | 3% | 26% | 23% | 24% | 24% | 47% |
| sensitivity steps | 4% | 27% | 22% | 26% | 21% | 42% |
| sensitivity, no alters | 4% | 25% | 25% | 25% | 21% | 47% |
| characteriser nominal | 2% | 28% | 21% | 27% | 23% | 43% |
| verbatim tt | 3% | 29% | 20% | 26% | 22% | 43% |
| Monte Carlo sample | 41% | 17% | 12% | 17% | 13% | 24% |
| Monte Carlo nominal | 51% | 14% | 10% | 14% | 11% | 22% |

Accepted points by part of the whole run, rejected steps of the run cut after the fall, and the largest shift of a crossing in each shortened run against the whole run:

| variant | before the rise | rise | between | fall | tail | tail share of points | rejected, cut run | shift fs, cut after the fall | before the fall | after the rise |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sensitivity nominal | 17 | 67 | 109 | 67 | 113 | 30% | 51.0 | 0.000 | 0.000 | 49.907 |
| sensitivity steps | 17 | 67 | 108 | 69 | 113 | 30% | 50.0 | 0.000 | 0.000 | 158.431 |
| sensitivity, no alters | 17 | 67 | 109 | 67 | 113 | 30% | 51.0 | 0.000 | 0.000 | 49.907 |
| characteriser nominal | 17 | 67 | 109 | 67 | 113 | 30% | 51.0 | 0.000 | 0.000 | 49.907 |
| verbatim tt | 17 | 67 | 109 | 67 | 113 | 30% | 51.0 | 0.000 | 0.000 | 49.907 |
| Monte Carlo sample | 17 | 66 | 109 | 69 | 113 | 30% | 48.8 | 0.000 | 0.000 | 219.407 |
| Monte Carlo nominal | 17 | 67 | 109 | 67 | 113 | 30% | 51.0 | 0.000 | 0.000 | 49.907 |

## 20 ps, grid corner (slew 0.01 ns, load 0.0005 pF)

Means over 120 runs of each variant and mode. The stimulus stops at 4.287 ns. On the sensitivity nominal, the rise's ramp starts at 0.200 ns and the rise ends at 0.365 ns, and the fall's ramp starts at 2.243 ns and the fall ends at 2.431 ns.

| variant | deck | delvto alters | CPU s a run | over Monte Carlo sample | points | rejected | setup CPU s | first run CPU s | deck loads |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sensitivity nominal | sensitivity | 10 | 0.043 | 0.60 | 355 | 45.0 | 0.002 | 10.07 | 1 |
| sensitivity steps | sensitivity | 10 | 0.043 | 0.60 | 356 | 47.0 | 0.002 | 10.59 | 1 |
| sensitivity, no alters | sensitivity | 0 | 0.042 | 0.58 | 355 | 45.0 | 0.001 | 12.65 | 1 |
| characteriser nominal | reader tt | 0 | 0.044 | 0.61 | 355 | 45.0 | 0.002 | 9.69 | 1 |
| verbatim tt | verbatim tt | 0 | 0.043 | 0.60 | 355 | 45.0 | 0.002 | 9.97 | 1 |
| Monte Carlo sample | verbatim tt_mm | 0 | 0.072 | 1.00 | 356 | 50.0 | 0.028 | 11.71 | 1 |
| Monte Carlo nominal | verbatim tt_mm | 0 | 0.079 | 1.09 | 355 | 45.0 | 0.041 | 9.60 | 1 |

CPU of a run by part, as a share of the whole run:

| variant | setup and operating point | to the end of the rise | between the edges | fall | tail | between and tail |
|---|---:|---:|---:|---:|---:|---:|
| sensitivity nominal | 4% | 32% | 17% | 26% | 21% | 38% |
| sensitivity steps | 4% | 31% | 18% | 33% | 14% | 32% |
| sensitivity, no alters | 3% | 31% | 19% | 30% | 17% | 36% |
| characteriser nominal | 4% | 31% | 13% | 37% | 15% | 28% |
| verbatim tt | 4% | 30% | 21% | 26% | 19% | 40% |
| Monte Carlo sample | 38% | 20% | 11% | 19% | 12% | 23% |
| Monte Carlo nominal | 51% | 16% | 10% | 12% | 11% | 21% |

Accepted points by part of the whole run, rejected steps of the run cut after the fall, and the largest shift of a crossing in each shortened run against the whole run:

| variant | before the rise | rise | between | fall | tail | tail share of points | rejected, cut run | shift fs, cut after the fall | before the fall | after the rise |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sensitivity nominal | 17 | 74 | 96 | 72 | 96 | 27% | 45.0 | 0.000 | 0.000 | 38.940 |
| sensitivity steps | 17 | 74 | 96 | 73 | 96 | 27% | 46.5 | 0.000 | 0.000 | 64.029 |
| sensitivity, no alters | 17 | 74 | 96 | 72 | 96 | 27% | 45.0 | 0.000 | 0.000 | 38.940 |
| characteriser nominal | 17 | 74 | 96 | 72 | 96 | 27% | 45.0 | 0.000 | 0.000 | 38.940 |
| verbatim tt | 17 | 74 | 96 | 72 | 96 | 27% | 45.0 | 0.000 | 0.000 | 38.940 |
| Monte Carlo sample | 17 | 74 | 96 | 73 | 96 | 27% | 49.0 | 0.000 | 0.000 | 66.867 |
| Monte Carlo nominal | 17 | 74 | 96 | 72 | 96 | 27% | 45.0 | 0.000 | 0.000 | 38.940 |
