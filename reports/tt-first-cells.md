# Utsig at tt: first cells

Made by `utsig report` (src/report.rs) from the files of the run: commit 87af7ec, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone, 2 cores, 2026-12-19.
Figures come from that run alone; nothing here was typed in.

## Kit-table error (signoff's reference check)

signoff's verdict: OPEN. Median over all entries: 5.18% (bound 10%, the specification's reference_extracted_pct).

| cell | arc | timing_type | table | entries | median error % | largest % |
|---|---|---|---|---:|---:|---:|
| clkbuf_4 | A-X | combinational | cell_fall | 63 | 5.07 | 10.83 |
| clkbuf_4 | A-X | combinational | cell_rise | 63 | 5.56 | 8.00 |
| clkbuf_4 | A-X | combinational | fall_transition | 63 | 6.26 | 13.20 |
| clkbuf_4 | A-X | combinational | rise_transition | 63 | 6.18 | 9.21 |
| dfrtp_2 | CLK-Q | rising_edge | cell_fall | 49 | 4.83 | 8.58 |
| dfrtp_2 | CLK-Q | rising_edge | cell_rise | 49 | 5.24 | 12.56 |
| dfrtp_2 | CLK-Q | rising_edge | fall_transition | 49 | 5.88 | 13.04 |
| dfrtp_2 | CLK-Q | rising_edge | rise_transition | 49 | 11.77 | 13.88 |
| dfrtp_2 | RESET_B-Q | clear | cell_fall | 72 | 0.54 | 13.49 |
| dfrtp_2 | RESET_B-Q | clear | fall_transition | 72 | 3.53 | 8.14 |

## Runs


First `utsig run`, empty cache:

| stage | seconds | ngspice runs | cache hits | model loads |
|---|---:|---:|---:|---:|
| extract | 2.1 | 0 | 0 | 0 |
| char sky130_fd_sc_hd__clkbuf_4 | 19.3 | 130 | 0 | 2 |
| char sky130_fd_sc_hd__dfrtp_2 | 198.4 | 688 | 0 | 2 |
| write liberty | 0.0 | 0 | 0 | 0 |

Second `utsig run`, same inputs:

| stage | seconds | ngspice runs | cache hits | model loads |
|---|---:|---:|---:|---:|
| extract | 0.0 | 0 | 0 | 0 |
| char sky130_fd_sc_hd__clkbuf_4 | 0.1 | 0 | 130 | 0 |
| char sky130_fd_sc_hd__dfrtp_2 | 0.1 | 0 | 688 | 0 |
| write liberty | 0.0 | 0 | 0 | 0 |

| figure | value |
|---|---:|
| ngspice runs, first run | 818 |
| model loads per 1000 runs | 4.9 |
| runs per second of the first run's wall time | 3.72 |
| cache hits on the second run | 818 of 818 |

## Stage times of tests/ci.sh

| stage | seconds |
|---|---:|
| build | 55 |
| unit and integration tests | 59 |
| utsig run (empty cache) | 220 |
| utsig run (second, cached) | 0 |
| utsig mc clkbuf_4, 200 samples | 41 |
| signoff run | 6 |
