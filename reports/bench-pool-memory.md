# Pool memory benchmark

The benchmark in `benches/pool_memory.rs` runs the Monte Carlo point of `utsig mc
sky130_fd_sc_hd__clkbuf_4` with 20000 samples through the pool in two ways. The built side makes
every job first with `sample::jobs` and hands the list to `Pool::run`, as `utsig mc` did before.
The streamed side hands `sample::job_stream` to `Pool::stream`, which draws a job only when fewer
than the workers' count plus four are drawn and not yet answered. Both sides keep every answer.

The jobs go to two copies of the pool tests' stand-in worker (tests/cases/pool/fake_worker.py),
which answers each job at once with made-up numbers, so no ngspice runs and the figure is the
parent's own memory. Each side runs in a process of its own, because a peak never comes down, and
prints its VmHWM from /proc/self/status after checking that all 20001 answers came back in order.
The bound is a streamed peak of at most 0.5 times the built one, and the benchmark exits with
status 1 when it is missed.

```
taskset -c 6,7 cargo bench --bench pool_memory
```

## Runs

Three runs, one after the other, of `taskset -c 6,7 cargo bench --bench pool_memory` at commit
edc6a6a (clean tree), on 2026-12-21 from 01:31 to 01:32 UTC. Each run took about 17 s.

| Run | Built peak (MB) | Streamed peak (MB) | Ratio streamed / built |
|---|---|---|---|
| 1 | 116.3 | 17.9 | 0.154 |
| 2 | 118.9 | 17.7 | 0.149 |
| 3 | 119.0 | 18.0 | 0.151 |

The bound holds in all three runs. The difference comes to about 5 kB for each job held by the
built side, so its peak grows with the sample count, while the streamed side holds only a few jobs
beside the answers.
