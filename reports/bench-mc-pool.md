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
most 0.6 times the plain loop. The benchmark exits with status 1 when either is missed.

```
cargo bench --bench mc_pool -- --breakdown      # --cores LIST pins elsewhere (default 6,7)
```

With `--breakdown` the plain deck is also timed with one sample and no transient (the model load)
and with all 200 samples and no transient. From these we split the plain loop into its parts.

## Runs

Three runs, one after the other, of `cargo bench --bench mc_pool -- --breakdown` at commit e4710e8
(clean tree) on cores 6 and 7, on 2026-12-20 between 03:44 and 03:49 UTC. The machine is an
8-vCPU virtual machine shared with other jobs. "Others" is the CPU time that other processes took
on cores 6 and 7 while a side ran, and "steal" is time taken by the host.

| Run | Plain wall (s) | Plain CPU (s) | Utsig wall (s) | Utsig CPU (s) | Utsig CPU/wall | Wall ratio | Others, plain / Utsig (s) | Steal, plain / Utsig (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | 33.09 | 33.04 | 23.54 | 46.30 | 1.97 | 0.711 | 14.03 / 0.02 | 0.08 / 0.03 |
| 2 | 37.55 | 37.44 | 36.31 | 70.07 | 1.93 | 0.967 | 0.11 / 0.00 | 0.16 / 1.67 |
| 3 | 51.86 | 45.60 | 36.33 | 68.38 | 1.88 | 0.701 | 27.74 / 0.34 | 15.92 / 3.37 |

Utsig loaded the models 3 times in every run. Both workers stay busy, so the CPU/wall bound passes
in all three runs. The wall ratio bound fails in all three.

## Where the time goes

| Run | Model load (s) | setseed, mc_source, reads (ms a sample) | alters, tran, meas (ms a sample) | Utsig floor (s) | Floor ratio |
|---|---|---|---|---|---|
| 1 | 8.42 | 18.5 | 104.9 | 24.97 | 0.755 |
| 2 | 10.55 | 52.2 | 83.0 | 29.35 | 0.782 |
| 3 | 10.28 | 27.9 | 180.1 | 36.22 | 0.698 |

The plain loop loads the models once. Utsig must load them three times, because the nominal job
needs the tt section and each of the two workers needs tt_mm for the samples. The floor is the wall
time of Utsig with no time lost at all, (3 L + 200 S) / 2 for a load L and a sample S, and it is
already 0.70 to 0.78 of the plain loop. Run 1 came in a little under its floor. A worker on its own
was seen to load in 7.9 s and run a sample in 118 ms, a little less than the plain loop needs.

So the 0.6 bound cannot be met at 200 samples by scheduling. With the figures of run 1 it needs
either a model load of at most 2.7 s on both sides, or at least 615 samples. The load is dominated by
the kit's `continuous/models_fet.spice` (42,186 lines of every FET family), of which the cells use
three. A model file cut to those families would be the change that lets the bound hold, and it
belongs with the deck and kit code, not the pool.

## Before the change

At commit ac4d779, the command from the issue
(`taskset -c 6,7 /usr/bin/time -v target/release/utsig mc sky130_fd_sc_hd__clkbuf_4 --samples 200 --jobs 2`,
empty cache) took 78.6 s of wall and 85.4 s of CPU, a CPU/wall of 1.09. Both workers loaded tt_mm
and shared the samples, then the nominal job came last. Its worker loaded the tt deck into the same
ngspice after 200 samples, and the other worker had nothing to do meanwhile. In a second run with
timed progress lines, that load took 33 s.

Now the nominal job starts first, and a worker that moves to another deck is replaced by a fresh
process. The reason is that a second load into the same ngspice is much slower than the first. In
one `ngspice -b` process three loads in a row took 19.8, 35.8 and 49.8 s. In a worker, loading
tt_mm after one job on tt took 69.7 s, against 14.4 s for its first load.
