# Design-review findings and what covers them

One row for each finding of the design review of the Utsig plan (2026-12-19), DR1 to DR13, with
the test or run that covers it now, or "open: lands with" the part that will.

| id | finding | covered by |
|---|---|---|
| DR1 | a 10% gate on a plain 200-sample estimate fails correct arcs by chance | open: lands with the Monte Carlo reference of LVF sigma (paired estimate, bootstrap interval; signoff/pending spec:sigma-vs-monte-carlo). `utsig mc` today prints the plain estimate with its chi-square interval only (src/mc/stats.rs tests the quantiles against table values) |
| DR2 | dropping a missed arc inside the check swallows planted faults | open: lands with signoff/left_out.toml and the sigma checks (spec:sigma-vs-monte-carlo, spec:fault-sigma-ns-as-ps) |
| DR3 | the +-3 sigma directional check fails correct arcs and misses the early/late swap | open: lands with the early/late order check and its fault (spec:fault-early-late-swapped) |
| DR4 | special_nfet_01v8 exists only in its bins | open: lands with the device layer (spec:device-layer, issue 3) |
| DR5 | [delvto] is not the draw | partly: a sample's draw is its [delvto] read after `mc_source` and before any alter, less the nominal read on the tt deck (src/spice/worker.rs reads before the setup's alters); tests/monte_carlo.rs checks one draw against a second simulation by the ngspice program (`print` of the same [delvto] minus the nominal) and that the same seed gives the same draws. Open: special_nfet_01v8's model-card draws (device layer) and the perturbation at nominal +- k sigma (sensitivity path) |
| DR6 | one Pelgrom line cannot represent nfet_01v8 | open: lands with the device layer (spec:device-layer) |
| DR7 | clock_inverter_long can slip past every check | partly: two roads to a netlist. The characteriser's decks hold the subcircuit as its reader writes it back (src/cell/netlist.rs `subckt_lines`); the Monte Carlo decks `.include` build/extracted/CELL.spice verbatim (src/cell/characterise.rs `Road`). tests/monte_carlo.rs shows both roads give the same nominal crossings today. Open: the fault itself and the mean-against-nominal check (spec:fault-clock-inverter-long) |
| DR8 | one C/sqrt(n) cannot fit a chain that ends in sdlclkp_4 | open: lands with the AOCV table (spec:aocv-table, spec:aocv-depth-3-and-6) |
| DR9 | LVF had no CI line, and seven load copies save 7% | partly: tests/ci.sh prints each stage's time and reports/tt-first-cells.md records runs, model loads per 1000 runs and cache hits; the LVF CI line lands with LVF (spec:lvf-tables) |
| DR10 | bisection makes nominal constraints 14-17 min on 2 cores | open: lands with dfrtp_2's constraints (spec:dfrtp_2-constraints), together with the second review's case 1 (outcome search where no push-out exists) |
| DR11 | the clock_inverter_long rebuild breaks the fault budget | open: lands with the fault (spec:fault-clock-inverter-long) |
| DR12 | each added corner multiplies a cost the cache cannot save in CI | open: lands with corners ss and ff (spec:corner-ss, spec:corner-ff) |
| DR13 | a committed report with plots is bulk output | reports/tt-first-cells.md is tables only, written by `utsig report`; no plot is made or committed |
