# CI budget

CI runs `.ci/run`, which installs what it needs and calls tests/ci.sh. It must end within 60
minutes on a 2-core machine, and the plan leaves a margin: 52 minutes. Every stage prints its
time. This report holds those times for the two cells built so far (clkbuf_4 and dfrtp_2), and
counts the stages of the five cells still to come (sdfxtp_1, edfxtp_1, dlxtn_1, dlclkp_1 and
sdlclkp_4) from measured CPU per run and their run counts. Each cells issue measures it again.

Every transient now runs at 10 ps and reltol 1e-5, the step study's choice for each purpose
(reports/step-study.md). Runs are also shorter than before. An edge waits 0.5 ns (not 2 ns) after
the previous edge's ramp, plus 20 ns/pF of load, and 0.3 ns after a quick edge that moves no
output. The stepped and sampled runs end half the last edge's delay past the nominal's last
crossing, plus 0.1 ns.

## Two cells, measured

Run: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of main at commit 70ee191,
2026-12-20 from 23:23 to 23:59 UTC, with nothing else on cores 0 and 1 (the mc_pool bench ran on
cores 6 and 7 for its first 4 minutes). The earlier column is the same command at db0be2a, where
every run was at 2 ps with the old spacing of edges.

| stage | db0be2a, s | 70ee191, s |
|---|---:|---:|
| build | 155 | 121 |
| unit and integration tests | 203 | 231 |
| utsig device | 80 | 73 |
| utsig run (empty cache) | 1930 | 619 |
| second run, checks, `utsig mc` | 51 | 62 |
| signoff run, 9 faults | 791 | 770 |
| total | 3210 | 1876 |

The stages of `utsig run` (build/run-summary.json of the same run):

| stage | db0be2a, s | 70ee191, s | runs | CPU s | CPU s a run |
|---|---:|---:|---:|---:|---:|
| char clkbuf_4 | 64 | 18.5 | 130 | 35.2 | 0.271 |
| char dfrtp_2 | 717 | 170.6 | 596 | 335.0 | 0.562 |
| sigma clkbuf_4, every grid point | 467 | 94.2 | 1387 | 166.9 | 0.120 |
| sigma dfrtp_2, one grid point per arc | 97 | 51.6 | 124 | 78.4 | 0.632 |
| gate draw pool | 90 | 97.6 | 101 | 192.0 | 1.900 |
| gate clkbuf_4, 3 points | 226 | 64.6 | 666 | 124.8 | 0.187 |
| gate dfrtp_2, 2 points | 265 | 116.6 | 405 | 229.9 | 0.568 |

CPU a run holds the stage's two model loads. The draw pool runs no transient, so it did not get
cheaper. At equal conditions on one worker, a clkbuf_4 sensitivity run at 2 ps took 0.26 to
0.28 CPU-s with the old spacing (reports/run-cost.md) and 0.130 CPU-s with the new one
(reports/bench-sigma-vs-mc.md). The step study gives every purpose's CPU a run at each setting.

Signoff's reference check gives a kit median of 5.123% on this run's library, against 5.13% at
23791c2. The most points in one run were 3237 (clkbuf_4's nominal at 1.5 ns and 0.517 pF) and the
most rejected steps 313 (a dfrtp_2 CLK->Q gate sample), of 3830 runs. The --full run at 9ec60ec
saw the same two maxima over 13714 runs. The limits are 200,000 points and 2,000 rejected steps.

## Seven cells, counted

The five cells to come have CPU figures per run only at 2 ps, from plain decks at load 0.01 pF and
slew 0.01 and 1.5 ns (architecture section 8). We take the mean of the two slews and scale it by
dfrtp_2's own ratio between its measured CPU a run above and its 2 ps figure (1.56 and 2.73 CPU-s,
mean 2.145). The ratio is 0.262 for a table run, 0.295 for a sensitivity step and 0.265 for a
Monte Carlo sample. This keeps the old spacing's cost for the new cells, so the count errs high.

| cell | 2 ps CPU a run | transistors | side states (arcs) | nominal runs | constraint runs | min_pulse_width runs | sigma runs | gate runs |
|---|---:|---:|---|---:|---:|---:|---:|---:|
| sdfxtp_1 | 2.165 | 32 | 4 | 477 | 540 | 72 | 132 | 404 |
| edfxtp_1 | 3.055 | 34 | 1 | 119 | 360 | 72 | 70 | 201 |
| dlxtn_1 | 1.460 | 18 | 1, 1 | 238 | 432 | 72 | 76 | 402 |
| dlclkp_1 | 1.245 | 20 | 2 | 238 | 432 | 72 | 84 | 402 |
| sdlclkp_4 | 1.665 | 28 | 4 | 477 | 864 | 72 | 116 | 404 |

The run counts come from these rules:

- **Nominal tables.** 49 grid points for each side state, times 2.43, which is dfrtp_2's own runs
  per point and state (596 runs for 245 points and states, with added points and the
  interpolation checks).
- **Constraints.** 9 points for each of the rise and fall tables. The secant search takes 5 runs a
  point where an output edge exists (the flip-flops' setup and hold, and dfrtp_2's recovery). The
  outcome search takes 12 runs a point elsewhere (the latch's and the clock gates' setup and hold,
  and dfrtp_2's removal). dfrtp_2's constraints also come to 333 runs.
- **min_pulse_width.** 3 points, high and low, at 12 runs each, which is 108 for dfrtp_2's CLK and
  RESET_B.
- **Sigma.** 2N + 2 runs at the one fixed grid point of each arc, in up to two side states.
- **Gate.** The nominal of each side state, then 200 samples in up to two states.

| stage | as planned, min | two cells, measured, min | five cells and dfrtp_2's constraints, counted, min | total, min |
|---|---:|---:|---:|---:|
| build, unit tests, device layer | 6 | 7.1 | 0 | 7.1 |
| nominal tables and constraints | 16 | 3.2 | 20.4 | 23.6 |
| LVF (clkbuf_4 in full, fixed grid points) | 14 | 2.4 | 2.2 | 4.6 |
| Monte Carlo gate and draw pool | 6 | 4.6 | 7.6 | 12.2 |
| AOCV chain | 6 | 0 | 9.0 | 9.0 |
| OpenSTA, Yosys, timed path | 4 | 0 | 2.5 | 2.5 |
| second run, checks, `utsig mc` | | 1.0 | 0 | 1.0 |
| signoff run with its faults | 10 | 12.8 | 4.9 | 17.7 |
| total | 62 | 31.1 | 46.6 | 77.7 |

The counted lines are these:

- **Nominal, constraints and min_pulse_width.** 743, 1465 and 242 CPU-s on 2 cores.
- **LVF.** 268 CPU-s.
- **Gate.** 860 CPU-s, and the draw pool grows with the cells' 10 transistor sizes against 8 now
  (0.4 minutes).
- **AOCV chain.** Chains of n clkbuf_4 ending in sdlclkp_4 have 10n + 28 transistors. Chain sigma
  at depths 1, 2, 4 and 8 is 532 runs at n x 0.120 + 0.491 CPU-s, or 569 CPU-s. The chain Monte
  Carlo at depths 3 and 6 is 402 runs at n x 0.187 + 0.441 CPU-s, or 515 CPU-s.
- **Timed path.** 201 runs of two dfrtp_2 and one clkbuf_4 at 1.32 CPU-s (2.2 minutes), and
  0.3 minutes for OpenSTA and Yosys.
- **Signoff.** Two more faults at the 84 s a fault that this run's 9 took (2.8 minutes).
  clock_inverter_long's own command runs sdfxtp_1's delay tables at the smallest load and the mean
  check's 200 samples (1.3 minutes). Signoff's checks of five more cells add 0.8 minutes, from the
  20 s they take for two.

The plan's cuts, in its order, are clkbuf_4's full LVF to its fixed grid point (1.5 minutes) and
then the AOCV fit depths that the check does not need, 4 and 8 (3.8 minutes). Both are taken, and
CI for seven cells still counts 72 minutes. The plan's own lines add up to 62 minutes against
its 52. That is past the plan's 52 and the 60-minute limit.
The plan never cuts the gate's 200 samples, a cell's nominal tables or constraints, or a fault,
and those lines hold most of the excess:

- **Constraints.** 12.2 minutes, the largest line. Its run counts are the plan's estimates (5
  secant and 12 bisection runs a point) and have not been measured yet.
- **Faults.** Signoff's faults take 759 s. Most of it is building each patched copy on 2 cores.
- **Gate.** A sample at 10 ps spends about 40% of its CPU drawing the sample (`mc_source` and the
  reads, reports/run-cost.md at 20 ps).

The row `spec:ci-budget-seven-cells` in signoff/pending stands for this excess until a cells
issue measures these lines and brings the total under 52 minutes.
