# Sensitivity path against Monte Carlo

The benchmark in `benches/sigma_vs_mc.rs` prices the two ways we have of finding the local sigma of a delay, at the point of each cell that `utsig mc` samples (the middle of the third slew and load cell of the kit's grid). The sensitivity path reads each transistor's nominal delvto in one job on the tt deck, then runs the nominal and each of the N transistors at nominal plus and minus k sigma, 1 + 2N transients. The Monte Carlo runs the nominal and 200 samples on the tt_mm deck. Every transient measures both output edges of the arc, so one set of runs gives rise and fall.

Each path runs through a pool of its own with no cache, so every job is simulated and every worker loads its models. Worker CPU is what the workers counted on their jobs, model loads included. Process CPU is the whole life of the worker processes as the kernel counted it, so it also holds start-up and the time between jobs. The bench fails when a job ran twice or not at all, came from a cache, failed, or has no CPU time.

```
cargo bench --bench sigma_vs_mc      # -- --cores LIST pins elsewhere (default 6,7)
```

## Run

| | |
|---|---|
| commit | 3c8b6ee (clean tree) |
| command | `cargo bench --bench sigma_vs_mc` |
| started | 2026-12-20 07:45 UTC |
| ended | 2026-12-20 07:47 UTC |
| machine | 8 cores |
| workers | 2 per path, pinned to cores 6,7 by taskset |
| transient | largest step 5 ps, reltol 0.0001 |
| sensitivity | k = 1, screen of three noise widths of 0.015 ps |
| Monte Carlo | 200 samples, seeds 20261219 to 20261418 |

## Cost

| cell | path | ngspice runs | model loads | worker CPU s | process CPU s | wall s | CPU s per run | others s | steal s |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| clkbuf_4 | sensitivity | 22 | 2 | 23.31 | 23.36 | 21.19 | 1.060 | 14.86 | 0.16 |
| clkbuf_4 | Monte Carlo | 201 | 2 | 49.94 | 50.08 | 26.35 | 0.248 | 2.06 | 0.20 |
| dfrtp_2 | sensitivity | 62 | 2 | 59.60 | 59.69 | 35.51 | 0.961 | 7.78 | 0.10 |
| dfrtp_2 | Monte Carlo | 201 | 2 | 158.49 | 158.60 | 80.99 | 0.789 | 2.25 | 0.20 |

Others is the CPU time that other processes took on the pinned cores while the path ran, and steal the time the host took from them. Both stretch the wall time and leave the CPU seconds much as they are.

## Monte Carlo over the sensitivity path

| cell | transistors | runs | worker CPU | wall | sensitivity read job CPU s |
|---|---:|---:|---:|---:|---:|
| clkbuf_4 | 10 | 9.14 | 2.14 | 1.24 | 9.43 |
| dfrtp_2 | 30 | 3.24 | 2.66 | 2.28 | 10.14 |

The worker CPU ratio is the figure that matters, because a run's CPU does not depend on how many workers share the jobs. Each path loads its deck once on each worker, and the read job is one such load with an operating point. At a single point the loads weigh most on the path with fewer runs.

## Sigma at the point

A plain side-by-side, not a gate. The sensitivity nominal comes from the tt deck with every delvto set to the value it already had, the Monte Carlo nominal from the tt_mm deck with the kit's mismatch switch off. Devices kept are those whose larger step passes the screen.

| cell | arc | slew ns | load pF | edge | sensitivity nominal ns | early ps | late ps | devices kept | Monte Carlo nominal ns | mean ns | sigma ps | 95% interval ps |
|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| clkbuf_4 | A->X combinational | 0.08780345 | 0.01056963 | rise | 0.14268 | 7.455 | 8.231 | 9/10 | 0.14268 | 0.14282 | 7.615 | 6.935 to 8.445 |
| clkbuf_4 | A->X combinational | 0.08780345 | 0.01056963 | fall | 0.17086 | 3.669 | 3.639 | 10/10 | 0.17086 | 0.17060 | 3.336 | 3.038 to 3.699 |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.00850653 | rise | 0.39292 | 13.476 | 14.863 | 16/30 | 0.39292 | 0.39315 | 13.834 | 12.598 to 15.340 |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.00850653 | fall | 0.44948 | 10.421 | 11.105 | 18/30 | 0.44948 | 0.44974 | 11.154 | 10.157 to 12.369 |
