# Monte Carlo pool benchmark

The benchmark in `benches/mc_pool.rs` runs the Monte Carlo point of
`utsig mc sky130_fd_sc_hd__clkbuf_4 --samples 200` in two ways on the same two cores, one after
the other. The plain side is a single `ngspice -b` process on `benches/mc_loop.sp`. The benchmark
fills that template from the sampled deck and the jobs that Utsig builds for the point, so it loads
the same tt_mm models and extracted netlist, sets the same alters and runs the same transient and
crossings, looping `setseed`, `mc_source` and `tran` over the same 200 seeds. The Utsig side is the
command itself with `--jobs 2`, started after `build/cache` has been emptied.

Both sides run under `taskset` and `/usr/bin/time`, and CPU time is user plus system time of the
whole process tree. The delays of all 200 samples must agree between the two sides within 1e-6 ns
before any figure is printed. That is twice the rounding of the 7 digits that `meas` prints, so we
know both sides did the same work. Every run so far agreed to 5.0e-7 ns.

The bounds are a CPU/wall ratio of at least 1.8 for Utsig (both workers busy) and a wall time of at
most 0.6 times the plain loop. The benchmark exits with status 1 when either is missed. The wall
ratio is not met; it stands in signoff/pending as bench:mc-pool-wall-ratio.

```
cargo bench --bench mc_pool -- --breakdown      # --cores LIST pins elsewhere (default 6,7)
```

With `--breakdown` the plain deck is also timed with one sample and no transient (the model load)
and with all 200 samples and no transient. From these we split the plain loop into its parts.

## Runs at the Monte Carlo setting of 10 ps and reltol 1e-5

Three runs, one after the other, of `cargo bench --bench mc_pool -- --breakdown` at commit 661fffc
(clean tree) on cores 6 and 7, on 2026-12-20 from 22:47 to 22:51 UTC, while CI ran on cores 0 and 1.
Utsig's runs no longer register ngspice's sync callback, and each transient costs about a third of
what it cost at 2 ps, so the two model loads weigh more.

| Run | Plain wall (s) | Utsig wall (s) | Utsig CPU (s) | Utsig CPU/wall | Wall ratio | Model load (s) | Floor ratio |
|---|---|---|---|---|---|---|---|
| 1 | 26.51 | 20.48 | 39.07 | 1.91 | 0.773 | 10.44 | 0.697 |
| 2 | 24.29 | 22.43 | 43.37 | 1.93 | 0.923 | 8.94 | 0.685 |
| 3 | 30.75 | 20.56 | 39.37 | 1.91 | 0.669 | 9.91 | 0.662 |

The CPU/wall bound holds and the wall ratio misses, as before, with a floor of 0.66 to 0.70.

## Runs at 2 ps

Three runs, one after the other, of `cargo bench --bench mc_pool -- --breakdown` at commit c063ddf
(clean tree) on cores 6 and 7, on 2026-12-20 from 04:32 to 04:36 UTC, while CI ran on cores 0 and
1. Here the nominal job runs on the sampled deck with the kit's MC_MM_SWITCH turned off, so Utsig
loads the models once on each worker. "Others" is the CPU time that other processes took on cores
6 and 7 while a side ran, and "steal" is time taken by the host.

| Run | Plain wall (s) | Utsig wall (s) | Utsig CPU (s) | Utsig CPU/wall | Wall ratio | Model load (s) | Sample (ms) | Floor ratio |
|---|---|---|---|---|---|---|---|---|
| 1 | 36.05 | 23.49 | 45.72 | 1.95 | 0.652 | 7.44 | 143.1 | 0.604 |
| 2 | 26.82 | 21.09 | 41.00 | 1.94 | 0.786 | 6.29 | 102.8 | 0.618 |
| 3 | 27.67 | 20.13 | 39.54 | 1.96 | 0.728 | 7.00 | 103.5 | 0.627 |

Others took at most 0.04 s and steal at most 0.02 s on either side. Both workers stay busy, so the
CPU/wall bound passes in all three runs. The wall ratio bound fails in all three.

The sample time is setseed, mc_source, the reads, the alters, the transient and the crossings,
from the plain deck's breakdown. The floor is Utsig's wall time with no time lost at all, L + 100 S
for a model load L and a sample S, because the two workers load at the same time and then share
the 200 samples. The plain loop takes L + 200 S, so the floor ratio is (L + 100 S) / (L + 200 S).
It reaches 0.6 only where L is at most 50 S, a load of about 5 s at these samples, and loads took
6.3 to 7.4 s. So the bound cannot be met at 200 samples on this machine by any schedule. Utsig
came within 1 to 3 s of its floor, and the plain loop's own wall time moved between 26.8 and
36.1 s over the three runs, which makes the measured ratio move too.

At commit 6e272b2, with one worker, `taskset -c 6 utsig mc ... --jobs 1` took 30.9 s of wall against 29.8 s for the
plain loop alone on the same core, so a worker adds about 5 ms a sample to what ngspice itself
does. Two plain loops run at once on cores 6 and 7 took 30.6 and 31.4 s against 29.8 s alone, so
the two cores do not slow each other much.

## The first repair

At commit e4710e8 the nominal job ran on the tt deck, first, in a worker of its own, so Utsig
loaded the models three times. Three runs on cores 6 and 7 from 03:44 to 03:49 UTC, while other
jobs ran on the machine:

| Run | Plain wall (s) | Utsig wall (s) | Utsig CPU (s) | Utsig CPU/wall | Wall ratio | Model load (s) | Floor ratio |
|---|---|---|---|---|---|---|---|
| 1 | 33.09 | 23.54 | 46.30 | 1.97 | 0.711 | 8.42 | 0.755 |
| 2 | 37.55 | 36.31 | 70.07 | 1.93 | 0.967 | 10.55 | 0.782 |
| 3 | 51.86 | 36.33 | 68.38 | 1.88 | 0.701 | 10.28 | 0.698 |

There the floor was (3 L + 200 S) / 2, already 0.70 to 0.78 of the plain loop.

## Before the change

At commit ac4d779, the command from the issue
(`taskset -c 6,7 /usr/bin/time -v target/release/utsig mc sky130_fd_sc_hd__clkbuf_4 --samples 200 --jobs 2`,
empty cache) took 78.6 s of wall and 85.4 s of CPU, a CPU/wall of 1.09. Both workers loaded tt_mm
and shared the samples, then the nominal job came last. Its worker loaded the tt deck into the same
ngspice after 200 samples, and the other worker had nothing to do meanwhile. In a second run with
timed progress lines, that load took 33 s.

A worker that moves to another deck is replaced by a fresh process, because a second load into the
same ngspice is much slower than the first. In one `ngspice -b` process three loads in a row took
19.8, 35.8 and 49.8 s. In a worker, loading tt_mm after one job on tt took 69.7 s, against 14.4 s
for its first load.
