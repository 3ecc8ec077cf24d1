# Sensitivity path against Monte Carlo

The benchmark in `benches/sigma_vs_mc.rs` prices the two ways we have of finding the local sigma of a delay, at the point of each cell that `utsig mc` samples (the middle of the third slew and load cell of the kit's grid). The sensitivity path reads each transistor's nominal delvto in one job on the tt deck, then runs the nominal and each of the N transistors at nominal plus and minus k sigma, 1 + 2N transients. The Monte Carlo runs the nominal and 200 samples on the tt_mm deck. Every transient measures both output edges of the arc, so one set of runs gives rise and fall.

Each path runs through a pool of its own with no cache, so every job is simulated and every worker loads its models. Worker CPU is what the workers counted on their jobs, model loads included. Process CPU is the whole life of the worker processes as the kernel counted it, so it also holds start-up and the time between jobs. The bench fails when a job ran twice or not at all, came from a cache, failed, or has no CPU time.

```
cargo bench --bench sigma_vs_mc      # -- --cores LIST pins elsewhere (default 6,7)
```

## Run

| | |
|---|---|
| commit | 8f05b70 (clean tree) |
| command | `cargo bench --bench sigma_vs_mc` |
| started | 2026-12-20 10:20 UTC |
| ended | 2026-12-20 10:23 UTC |
| machine | 8 cores |
| workers | 2 per path, pinned to cores 6,7 by taskset |
| transient | largest step 2 ps, reltol 0.0001 |
| sensitivity | k = 1, screen of three noise widths of 0.0039 ps |
| Monte Carlo | 200 samples, seeds 20261219 to 20261418 |

## Cost

| cell | path | ngspice runs | model loads | worker CPU s | process CPU s | wall s | CPU s per run | others s | steal s |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| clkbuf_4 | sensitivity | 22 | 2 | 15.43 | 15.47 | 12.01 | 0.701 | 0.00 | 0.00 |
| clkbuf_4 | Monte Carlo | 201 | 2 | 55.23 | 55.35 | 27.93 | 0.275 | 0.03 | 0.02 |
| dfrtp_2 | sensitivity | 62 | 2 | 72.88 | 72.94 | 39.99 | 1.175 | 0.00 | 0.00 |
| dfrtp_2 | Monte Carlo | 201 | 2 | 213.80 | 213.93 | 107.24 | 1.064 | 0.06 | 0.04 |

Others is the CPU time that other processes took on the pinned cores while the path ran, and steal the time the host took from them. Both stretch the wall time and leave the CPU seconds much as they are.

## Monte Carlo over the sensitivity path

| cell | transistors | runs | worker CPU | wall | sensitivity read job CPU s |
|---|---:|---:|---:|---:|---:|
| clkbuf_4 | 10 | 9.14 | 3.58 | 2.33 | 5.84 |
| dfrtp_2 | 30 | 3.24 | 2.93 | 2.68 | 5.99 |

The worker CPU ratio is the figure that matters, because a run's CPU does not depend on how many workers share the jobs. Each path loads its deck once on each worker, and the read job is one such load with an operating point. At a single point the loads weigh most on the path with fewer runs.

## Sigma at the point

A plain side-by-side, not a gate. The sensitivity nominal comes from the tt deck with every delvto set to the value it already had, the Monte Carlo nominal from the tt_mm deck with the kit's mismatch switch off. Devices kept are those whose larger step passes the screen.

| cell | arc | slew ns | load pF | edge | sensitivity nominal ns | early ps | late ps | devices kept | Monte Carlo nominal ns | mean ns | sigma ps | 95% interval ps |
|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| clkbuf_4 | A->X combinational | 0.08780345 | 0.01056963 | rise | 0.14261 | 7.463 | 8.243 | 9/10 | 0.14261 | 0.14275 | 7.627 | 6.945 to 8.457 |
| clkbuf_4 | A->X combinational | 0.08780345 | 0.01056963 | fall | 0.17094 | 3.659 | 3.647 | 10/10 | 0.17094 | 0.17068 | 3.336 | 3.038 to 3.700 |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.00850653 | rise | 0.39281 | 13.494 | 14.875 | 19/30 | 0.39281 | 0.39303 | 13.847 | 12.610 to 15.355 |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.00850653 | fall | 0.44941 | 10.446 | 11.120 | 20/30 | 0.44941 | 0.44968 | 11.167 | 10.169 to 12.383 |
