# Sensitivity path against Monte Carlo

The benchmark in `benches/sigma_vs_mc.rs` prices the two ways we have of finding the local sigma of a delay, at the point of each cell that `utsig mc` samples (the middle of the third slew and load cell of the kit's grid). The sensitivity path reads each transistor's nominal delvto in one job on the tt deck, then runs the nominal and each of the N transistors at nominal plus and minus k sigma, 1 + 2N transients. The Monte Carlo runs the nominal and 200 samples on the tt_mm deck. Every transient measures both output edges of the arc, so one set of runs gives rise and fall.

Each path runs on two workers of its own with no cache, so every job is simulated and every worker loads the deck once. A worker is a pool of one slot that is handed one job at a time and takes the next job as it finishes, which is how the pool shares the jobs of a single deck. The pool's counts over a job are then that job's own: its worker CPU and whether the worker loaded the deck for it. A load costs several CPU seconds, so we count every job that loaded the deck apart, with its own run, and CPU per run covers only the runs on a deck that was already loaded. Process CPU is the whole life of the worker processes as the kernel counted it, so it also holds start-up and the time between jobs. The bench fails when a job ran twice or not at all, came from a cache, failed, or has no CPU time.

The workers run in build/runs-sigma-vs-mc-sensitivity-1/w00 and its siblings. They must sit at the depth of build/runs/w00, because the Monte Carlo deck includes the extracted netlist by a path relative to a run folder at that depth.

```
cargo bench --bench sigma_vs_mc      # -- --cores LIST pins elsewhere (default 6,7)
```

## Run

| | |
|---|---|
| commit | eabad9f (clean tree) |
| command | `cargo bench --bench sigma_vs_mc` |
| started | 2026-12-20 21:42 UTC |
| ended | 2026-12-20 21:45 UTC |
| machine | 8 cores |
| workers | 2 per path, pinned to cores 6,7 by taskset |
| transient | sensitivity: largest step 2 ps, reltol 0.0001; Monte Carlo: 2 ps, 0.0001 |
| sensitivity | k = 1, screen of three noise widths of 0.0039 ps |
| Monte Carlo | 200 samples, seeds 20261219 to 20261418 |

## Cost

| cell | path | ngspice runs | deck loads | load CPU s | runs on a loaded deck | run CPU s | CPU s per run | process CPU s | wall s | others s | steal s |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| clkbuf_4 | sensitivity | 22 | 2 | 16.20 | 20 | 2.59 | 0.130 | 18.85 | 16.33 | 0.00 | 0.00 |
| clkbuf_4 | Monte Carlo | 201 | 2 | 18.87 | 199 | 29.09 | 0.146 | 48.13 | 24.30 | 0.00 | 0.00 |
| dfrtp_2 | sensitivity | 62 | 2 | 14.93 | 60 | 40.08 | 0.668 | 55.06 | 31.22 | 0.02 | 0.00 |
| dfrtp_2 | Monte Carlo | 201 | 2 | 16.19 | 199 | 138.80 | 0.697 | 155.20 | 78.04 | 0.03 | 0.02 |

Load CPU is the worker CPU of the jobs that loaded the deck, each with the run it then made. Others is the CPU time that other processes took on the pinned cores while the path ran, and steal the time the host took from them. Both stretch the wall time and leave the CPU seconds much as they are.

## Deck loads

| cell | path | worker | job | CPU s |
|---|---|---:|---|---:|
| clkbuf_4 | sensitivity | 1 | read of every delvto (op) | 8.36 |
| clkbuf_4 | sensitivity | 2 | X0 at nominal + 1 sigma | 7.84 |
| clkbuf_4 | Monte Carlo | 1 | nominal | 9.14 |
| clkbuf_4 | Monte Carlo | 2 | sample of seed 20261219 | 9.73 |
| dfrtp_2 | sensitivity | 1 | read of every delvto (op) | 6.70 |
| dfrtp_2 | sensitivity | 2 | X0 at nominal + 1 sigma | 8.23 |
| dfrtp_2 | Monte Carlo | 1 | nominal | 8.20 |
| dfrtp_2 | Monte Carlo | 2 | sample of seed 20261219 | 7.99 |

The per-run figure read off earlier reports, the sensitivity path's worker CPU less the read job over the other 21 runs, comes to 0.497 CPU s on clkbuf_4 in this run against 0.146 for a Monte Carlo sample. Its excess over the sample came from the second worker's deck load (7.84 CPU s), which those runs carry, and not from the runs, which take 0.130 CPU s each once every load is left out.

## Monte Carlo over the sensitivity path

| cell | transistors | runs | worker CPU | CPU per run | wall |
|---|---:|---:|---:|---:|---:|
| clkbuf_4 | 10 | 9.14 | 2.55 | 1.13 | 1.49 |
| dfrtp_2 | 30 | 3.24 | 2.82 | 1.04 | 2.50 |

Worker CPU holds the loads, so it is what one point costs from a cold start, and at a single point the loads weigh most on the path with fewer runs. CPU per run leaves them out and is the figure to scale by when a worker runs many points on a deck that stays loaded. Neither depends on how many workers share the jobs.

## Sigma at the point

A plain side-by-side, not a gate. The sensitivity nominal comes from the tt deck with every delvto set to the value it already had, the Monte Carlo nominal from the tt_mm deck with the kit's mismatch switch off. Devices kept are those whose larger step passes the screen.

| cell | arc | slew ns | load pF | edge | sensitivity nominal ns | early ps | late ps | devices kept | Monte Carlo nominal ns | mean ns | sigma ps | 95% interval ps |
|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| clkbuf_4 | A->X combinational | 0.08780345 | 0.01056963 | rise | 0.14261 | 7.463 | 8.243 | 9/10 | 0.14261 | 0.14275 | 7.627 | 6.945 to 8.457 |
| clkbuf_4 | A->X combinational | 0.08780345 | 0.01056963 | fall | 0.17094 | 3.659 | 3.647 | 10/10 | 0.17094 | 0.17068 | 3.336 | 3.038 to 3.700 |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.00850653 | rise | 0.39281 | 13.494 | 14.875 | 19/30 | 0.39281 | 0.39304 | 13.847 | 12.610 to 15.355 |
| dfrtp_2 | CLK->Q rising_edge | 0.08780345 | 0.00850653 | fall | 0.44941 | 10.446 | 11.120 | 20/30 | 0.44941 | 0.44968 | 11.167 | 10.169 to 12.383 |
