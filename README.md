# Utsig

Utsig characterises local (mismatch) variation of the sky130_fd_sc_hd registers and clock gates
that sit at a hard macro's boundary, and ships it in the forms integrators' timers read: Liberty
with LVF, a POCV coefficient file, an AOCV depth table and an SDC. It is for library and timing
engineers who sign off sky130A blocks with OpenSTA and need on-chip variation figures that come
from simulation rather than from a flat derate.

Utsig is a Rust crate and command line. It drives ngspice 45 through libngspice (the shared
API of sharedspice.h), one library per worker process, on the kit's own device models
(libs.tech/combined) and on the cells' C-extracted netlists. Every number in its output comes
from its own ngspice runs; no table is taken from a shipped library. The plan is the Utsig
architecture; its reviews and what covers each finding are in doc/design_review.rst.

## What is built

| part | state |
|---|---|
| ngspice binding, workers, cache, Monte Carlo samples | built (src/spice, src/cache.rs, src/mc) |
| kit reading: Liberty header, index grids, LEF size, model files, mismatch laws | built (src/kit) |
| device layer: Id Monte Carlo of nfet_01v8, pfet_01v8, pfet_01v8_hvt and special_nfet_01v8, sigma table, Pelgrom lines | built (src/device), reports/device.md |
| sky130_fd_sc_hd__clkbuf_4: A->X combinational positive_unate | nominal delay and transition tables at tt, pin capacitance |
| sky130_fd_sc_hd__dfrtp_2: CLK->Q rising_edge non_unate, RESET_B->Q clear positive_unate | nominal tables at tt, pin capacitance, ff group with clear; constraints not yet |
| slew limits | max_transition on every pin, default_max_transition, max_capacitance lowered to where our own transition table reaches max_transition |
| sensitivity sigma and LVF of clkbuf_4 and dfrtp_2 | built (src/sigma): ocv_sigma_cell_rise/fall and ocv_sigma_rise/fall_transition, early and late; reports/sigma.md |
| Monte Carlo gate on the written sigma, delay and transition, and the Monte Carlo mean against the written nominal | built (src/mc, src/check/sigma.rs, src/check/mean.rs): `utsig check sigma`, `utsig check mean`; reports/monte-carlo-gate.md |
| the --full library's report and the digest of its inputs | built (src/digest.rs, src/check/full_digest.rs): `utsig check full-digest` |
| a transient setting for each purpose, shorter runs, the CI budget | built (utsig.toml [transient], reports/step-study.md); reports/ci-budget.md counts CI for seven cells at 72 minutes, a row of signoff/pending |
| the other five cells, POCV, AOCV, SDC, corners ss and ff | not yet: each is a row of signoff/pending |

The written library is build/lib/tt/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib; a committed copy
is lib/tt/, and reports/tt-first-cells.md gives its kit-table errors and run figures. It carries
LVF for clkbuf_4 only. `utsig run --full` writes build/lib/tt-full/ with the LVF of both cells;
its committed copy is lib/tt-full/.

## Commands

Set-up and the main job (cargo fetches the crates; the kit is found by `$PDK_ROOT`):

    cargo run --release -- run

It extracts the configured cells' netlists with `signoff extract` where build/extracted/ lacks
them, characterises each cell (build/char/tt/CELL.json) and writes the Liberty library. Progress
is shown as jobs done of total, ngspice runs, cache hits and model loads. A second run with the
same inputs is served from build/cache/ and says that it ran no ngspice.

Right after `signoff extract` writes build/extracted/CELL.spice, Utsig writes its SHA-256 beside
it (CELL.spice.sha256, in sha256sum's format). Every later run compares the two and stops if the
netlist has changed; delete the netlist to have it extracted again. The netlist reader also
refuses a subcircuit that is not closed, so a file cut short is never characterised.

A job fails on any ngspice warning that src/spice/warnings.rs does not list (the list is empty,
because correct decks print none), and the warning is quoted. A run fails past 200,000 time
points, counted as ngspice sends them so that the run is halted there, or past 2,000 rejected time
steps, read from ngspice's `rusage` once the run has ended (reports/ci-budget.md gives the most of
each seen in CI). No sync callback is registered with ngspice, because one sends its step control
down another path, where runs from a 10 ps step up ended in "Timestep too small". Such a failure
is an error for its point and is never replaced by a value.

The cache key holds the deck, the sweep, the measurements, the seed, the ngspice version, the
model files' stamps and a stamp of the worker's own sources, so a build whose worker or crossing
search changed measures again instead of being served the old results. build.rs finds those
sources from the code: it starts at src/spice/worker.rs and follows every `crate::`, `super::` and
`self::` path, `mod` declaration and included file to the files they reach, with the `mod.rs` and
`lib.rs` above each, and hashes them with src/main.rs, Cargo.toml and Cargo.lock. The device
table's stamp is taken the same way from src/device/. A path that build.rs cannot follow fails
the build. Numbers come back from the cache bit for bit.

## Device layer

`utsig device` (and `utsig run`, first, when build/device/lut.json is missing or stale) sweeps
the drain current of single transistors at |Vds| = 1.8 V over the |Vgs| values of utsig.toml's
[device] table. nfet_01v8, pfet_01v8 and pfet_01v8_hvt are swept on its W x L grid, which must
hold every size the listed cells use, and at its unseen sizes. special_nfet_01v8 exists only in
its two bins, so it is swept at the cells' own sizes. Every size is one instance of
decks/device_iv.sp with its own drain source, so one DC sweep gives every current. A sample is
`setseed`, `mc_source`, a read of each instance's draws, and a coarse sweep; the nominal job runs
a fine sweep (5 mV) with the mismatch switch off, and gm is its central difference.

Each draw's law comes from the model files that `.lib ... tt_mm` reads (src/kit/mismatch.rs):
the delvto expression of the three continuous models, with nfet_01v8's W and L factors, and the
vth0, voff and toxe of special_nfet_01v8's bin. The draws read back are the instance's [delvto],
or the values of the instance's own copy of the model card
(`@xdut.x1:sky130_fd_pr__special_nfet_01v8__model.1[vth0]`), less the nominal read with the
mismatch switch off.

build/device/lut.json holds, per device, size and |Vgs|, sigma(Id) as a paired estimate (the
sigma of a linear surrogate in the draws under the kit's law, plus the Monte Carlo's difference
from the surrogate over the same samples) with its bootstrap interval, the plain sigma with its
chi-square interval, sigma(Id)/Id, sigma_Vt,eff = sigma(Id)/gm and the threshold equivalent
sigma(Id)/|dId/dVth|. `Lut::lookup` interpolates sigma_Vt,eff and the equivalent between grid
sizes (the value times sqrt(W L), bilinear in 1/W and 1/L) and refuses sizes outside the grid;
sigma(Id)/Id is given at grid sizes only. The file also holds the Pelgrom line A/sqrt(W L) + B of
each continuous device and |Vgs|, which is a summary: nfet_01v8's law does not follow a line.

The table carries two stamps. Its `stamp` field is the SHA-256 of the sweep's job keys and of the
code that builds the table, and build/device/lut.json.sha256 (in sha256sum's format) holds the
SHA-256 of the file's bytes. The table is current only when the file is there, its bytes match
lut.json.sha256, it parses, and its `stamp` matches the jobs of this build and configuration.
Otherwise `utsig device` and `utsig run` build it again and say why on stderr in one line, for
example `device table build/device/lut.json is built again: content differs from its stamp (...)`.
Every reader of the table (`utsig check device-lut`, `utsig report --device`, the sigma check)
refuses a file whose bytes do not match lut.json.sha256.

`utsig check device-lut` judges the written table: at every unseen size the interpolated values
against the Monte Carlo there (10%), the read-back draws of each device pooled over its sizes
against the kit's law (three standard errors), every nominal read against the kit expression,
and at one size per device sigma(Id) against the hand formula gm x sigma_Vt (1 +- 0.25). The hand
formula misses for nfet_01v8 and special_nfet_01v8, and both stand in signoff/pending as listed
misses (`miss:device-hand:...`); the check fails on a miss that is not listed and on a listed row
that no longer misses. `utsig report --device --run "..."` writes reports/device.md. tests/device_draws.rs runs the sweep
on four sizes through two workers and shows that draws repeat by seed and that ngspice's nominal
reads equal the kit expressions.

## Sensitivity path and LVF

The sigma stage of `utsig run` (and `utsig sigma CELL`) steps each transistor's delvto to its
nominal plus and minus k sigma (k = 1), one run each, at the grid points of every arc, beside
one nominal run at the same setting. A further run, the written table's own job at the nominal
tables' setting, must reproduce the written value; its crossings also set where the stepped runs
stop (half the last edge's delay past its last crossing, plus 0.1 ns). The late sigma of a delay or a transition is the root-sum-square of each
device's larger push-out over k, and the early sigma the same of its larger pull-in. The
nominal delvto is read on a freshly loaded deck before any alter (pfet_01v8_hvt sits near
-14 mV), every run sets every delvto, and each stepped value is read back after its alter. The
threshold sigma is the kit's delvto law at the transistor's size for nfet_01v8, pfet_01v8 and
pfet_01v8_hvt, and the device table's threshold equivalent at 1.8 V for special_nfet_01v8,
whose mismatch sits in its model card. Where several side states are possible, the state the
written nominal table holds is run. A failed run fails its point; nothing stands in for it.

A device whose two steps both move a value by less than three noise widths is left out of it.
The noise widths and the transient settings ([transient] in utsig.toml, a largest step and
reltol for each purpose: nominal tables, sensitivity steps, Monte Carlo) come from the step study,
`cargo bench --bench step_study`, whose tables are in reports/step-study.md. The stage prints, per arc and table,
the screen and the least variance it keeps.

In CI, clkbuf_4 is run on every grid point and gets LVF in build/lib/tt/. dfrtp_2 is run only at
one fixed grid point per arc, the corner of the grid cell around its inside gate point (the point
`utsig mc` uses) at the cell's lower slew and lower load, so it gets no LVF there (the library
comment says so), and `utsig check full-points` holds that point, and every nominal table, to the
committed lib/tt-full/. `utsig run --full` runs every cell on every
grid point; `utsig report --sigma --run "..."` then writes reports/sigma.md.

Beside its library, `utsig run --full` writes full-run.md, and the two are committed together to
lib/tt-full/. The report names the commit the run was made from, with any input that differed
from it, and the SHA-256 of every input that decides the library: the stage sources with
build.rs, Cargo.toml and Cargo.lock, the deck templates, utsig.toml and signoff/left_out.toml, the
extracted netlists of the library's cells and of the device layer's, the kit's model files of the
tt and tt_mm sections with its Liberty and LEF, and the libngspice file the run loaded with the
version it reported. The digest is the SHA-256 of those rows in name order, written as sha256sum
writes them. src/digest.rs lists which sources count and which are left out (the checks and the
reports), and a unit test fails on a source file that is in neither list. An input that changes
while the run goes on fails the run. `utsig check full-digest` computes the digest again from the
checkout. While it differs from the report's, lib/tt-full/ may no longer be what the code writes,
so signoff/pending must hold one `release:` row whose reason names the report's commit (for
example `release:tt-full ... at 48d7c19 ...`). The check fails when the digest differs and no such
row stands, when the row names another commit, and when a row stands while the digest matches. A
missing or garbled report always fails. Note that the kit and ngspice rows hold only when the
--full machine and CI have the same kit and the same ngspice build.

`utsig check order` judges the early/late order of each arc and table at its most asymmetric
point (largest |late - early|/max(sigma, 5 ps) among the sigma stage's points, leaving out
predictions under three noise widths). Every device is moved together along the late direction
and along the early direction, each by k times its share late_i/sigma_late (early_i/sigma_early),
one run each. The re-simulated difference S = (D_late - D0) + (D_early - D0) must lie within
0.25|P| + 3 sqrt(2) noise widths of the prediction P from each device's slope and curvature, and
the written late - early must have the sign of P. A correct arc whose re-simulation misses that
bound stands in signoff/pending as `miss:order-bound:CELL/ARC/TIMING_TYPE/TABLE` with its
figures; the sign is never listed. The library read is the run's own where the cell has LVF
there, else lib/tt-full/. A listed row of a cell that the configuration leaves out is printed as
not judged in that run and neither fails nor passes the check. A row whose cell is not a kit cell
that Utsig characterises, or whose arc or table that cell does not have, fails, and so does a
garbled row, so a misspelt row cannot pass as not judged.

OpenSTA 3.1.0 reads the LVF with no warning. With `set sta_pocv_mode normal`, set before any
timing (changing it after a report crashes sta 3.1.0), `report_checks -fields {variation}` shows a
sigma row for each stage: the late table on max paths, the early one on min paths
(tests/lvf_sta.rs).

## Monte Carlo gate

The written sigma is judged against Monte Carlo at fixed off-grid points of every arc, listed in
utsig.toml's [gate] table: one inside the table, one in the last interval of both axes and one
at the smallest load. A point runs 200 samples (seeds seed_base + i) on the corner's _mm section,
each one deck that includes the extracted netlist verbatim, and reads back every transistor's
draws (delvto less its nominal, or special_nfet_01v8's vth0, voff and toxe). Delay and transition
come from the same runs. Where an arc has several side states, the nominal of each at the point
picks the slowest for each table, as the characteriser does at a grid point. The sensitivity
path's steps are run at the point itself in that state.

With 200 samples a plain sigma has a 95% interval of about +-10%, as wide as the bound, so the
judged figure is a paired estimate. The steps define a piecewise-linear surrogate in each
transistor's threshold; the estimate is the surrogate's own sigma_late (or sigma_early, sigma)
over 10^6 draws plus the Monte Carlo's figure less the surrogate's, both over the same 200
read-back draws, with a bootstrap 95% interval. The surrogate's own draws come from a draw-only
Monte Carlo of every transistor size the cells use (decks/draw_pool.sp: 100 instances a size,
100 seeded jobs, 10^4 draws a size, no transient), never from the sigma the path stepped by, so a
wrong sigma_i shows. special_nfet_01v8's three draws enter as the delvto that moves Id as they
do together, by the device table's slopes at 1.8 V. sigma_late and sigma_early are the upper and
lower semi-deviations about the mean, each scaled to equal sigma for a normal law.

`utsig run` runs the gate's samples, steps and draw pool after writing the library (all through
the cache) and writes build/gate/CORNER/. `utsig check sigma` then reads every written value from
the written Liberty by its own interpolation and holds sigma_early and sigma_late of each delay
and transition to the paired estimate within 10% or 0.5 ps, whichever is larger. It also holds
each transistor's sigma to its size's pooled draws within three combined standard errors (the
pooled sigma's own, and the device table's for special_nfet_01v8, whose sigma is itself a
200-sample figure). `utsig check mean` holds the Monte Carlo mean at each smallest-load point to
the written nominal within 3 standard errors of the mean plus 2%, which a reader fault such as a
clock inverter read at twice its length (8% on sdfxtp_1's CLK->Q at 0.5 fF) cannot meet.

A table that misses is left out, never the check eased: signoff/left_out.toml names it with its
measured error and run, the writers take its LVF out of every shipped library, and the same row
stands in signoff/pending as `left-out:sigma:CELL/RELATED->PIN/TIMING_TYPE/TABLE`. The writer puts
the listed tables in a check-only library beside the shipped one (build/lib/tt-check/, never
shipped), where the gate judges them on every run: it fails on a miss that is not listed and on a
listed table that now passes. A row of a cell outside the run is named as not judged, on the same
rules as the order check's listed misses. The list is empty today.

In CI, `utsig run` takes the points marked `ci`: clkbuf_4 at all three, and each dfrtp_2 arc
inside its table, in the grid cell whose corner the sigma stage reproduces against the committed
lib/tt-full/; the written values there are read from lib/tt-full/, and the surrogate takes the
steps of that corner, which leaves the estimate consistent and only widens its interval. CI's mean check therefore
judges clkbuf_4 alone and names dfrtp_2 as not judged in that run. `utsig run --full` takes every
point, and `utsig report --gate --run "..."` writes reports/monte-carlo-gate.md from it.

`cargo bench --bench sigma_vs_mc` compares the sensitivity path's runs and CPU seconds at one
point with a 200-sample Monte Carlo of the same point; reports/bench-sigma-vs-mc.md gives its run.

Other commands: `utsig char CELL` (one cell), `utsig mc CELL --samples 200` (Monte Carlo of the
cell's first arc at an off-grid point: mean, sigma and its 95% chi-square interval), `utsig check
side-states` (every written table of an arc with several side states is, point by point, the
slowest of the states' own tables in build/char/CORNER/CELL.json), `utsig report --run "..."` (the
short report from build/), `utsig worker` (internal). `utsig char`, `sigma` and `mc` refuse a cell
that `cells` in utsig.toml does not list, and name the cells it does.

`utsig mc` takes 2 to 100000 samples. Two is the least for which a sigma and its chi-square
interval mean anything, and at 100000 the interval is within 0.44% of sigma. A count outside the
range is refused before any job is built or any file is written. The jobs are built as the workers
come free, a few ahead, so a long run holds only its answers in memory. The benchmark
`taskset -c 6,7 cargo bench --bench pool_memory` compares the peak memory of 20000 samples built
as a list and streamed; reports/bench-pool-memory.md gives its runs. `--slew` and `--load` must
lie inside the arc's own index in the kit's table.

Configuration: utsig.toml at the root (kit, corner, cells, seed_base, jobs, build, the
[device] table: cells, samples, vgs, widths, lengths, unseen; the [transient] table: max_step_ps
and reltol under nominal, sensitivity and monte_carlo; the [sigma] table: k, noise_ps, transition_noise_ps, full; and the [gate] table: samples,
pool_draws, pool_instances, pool_seed_base, surrogate_draws, bootstrap_seed, resamples and its
points, each with cell, arc, place, slew, load and ci). `jobs` and
`--jobs` take 0 (one worker per core) up to 4 times the cores. A cell that Utsig has no
description of is refused before anything runs.

A Monte Carlo point runs its nominal job and its samples on one deck, the corner's _mm section:
the nominal job turns the kit's MC_MM_SWITCH off (`alterparam`, `reset`), which gives the tt
circuit to the bit without a second model load. Utsig checks that the kit's _mm section differs
from its corner section only in that switch.

The benchmark `cargo bench --bench mc_pool [-- --breakdown --cores 6,7]` runs `utsig mc
sky130_fd_sc_hd__clkbuf_4 --samples 200` on 2 workers and one plain ngspice loop over the same
samples on the same two cores; reports/bench-mc-pool.md gives its runs.

The test command, which .ci/run calls after installing what it uses:

    bash tests/ci.sh

It runs the unit and integration tests, `utsig device` from an empty cache and `utsig check
device-lut`, `utsig run` from an empty cache and again (which must
run no ngspice), `utsig check side-states`, `utsig check order`, `utsig check full-points`,
`utsig check full-digest`, `utsig check sigma`, `utsig check mean`, a 200-sample Monte Carlo of clkbuf_4, and `signoff
run signoff/utsig.toml` with the planted faults of signoff/utsig.toml, then prints
signoff/pending and each stage's time. tests/max_slew.rs and tests/library_order_sta.rs need OpenSTA (`sta`) on PATH.

## Sign-off

`signoff` is a tool this project needs: it is on the machine (`signoff help`), and Utsig never
copies, wraps or re-implements its checks. It simulates the written library again against
ngspice (logic, liberty, arcs, reference), and plants each [[fault]] of signoff/utsig.toml in a
copy of the project, where a test or check must catch it. Its last line is the verdict, and only
SIGNOFF PASS is signed off. Today the verdict is SIGNOFF OPEN: what fails is only what
signoff/pending lists (the five cells not characterised yet); that file also lists every part,
check and fault of the specification not built yet, the benchmark bound not met, the
listed misses of our own cases and the `release:` row of a --full library older than its
inputs, and no release is made while it holds a row. tests/pending.rs fails if an accuracy check stands there,
except one of ours whose command does not exist yet (src/check/accuracy.rs lists them).

## Reading the library in a flow

Our cells keep the kit's names (sky130_fd_sc_hd__dfrtp_2 ...), so a tool must find each of
them in one library only. For a design made of the cells our library holds, read it alone:

    read_liberty build/lib/tt/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib

A design that also uses other kit cells needs a copy of the kit's library without our cells.
Every cell group of the kit's Liberty opens with `    cell ("name") {` and closes with `    }`
at the same indent, so sed can drop them (lib/tt holds clkbuf_4 and dfrtp_2, and a cell added to
our library must be added to the pattern):

    sed '/^    cell ("sky130_fd_sc_hd__\(clkbuf_4\|dfrtp_2\)")/,/^    }$/d' \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
        > sky130_fd_sc_hd__tt_025C_1v80_without_utsig.lib

Both are then read, in either order:

    read_liberty build/lib/tt/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib
    read_liberty sky130_fd_sc_hd__tt_025C_1v80_without_utsig.lib

OpenSTA 3.1.0 reads the pair with no warning. It times our cells with our tables and LVF, and
every other cell with the kit's.

Our library and the whole kit library must never be read together. OpenSTA 3.1.0 then links
each instance to the library read first but times it with the cell of the library read last,
pin capacitances included, and prints Warning 1111 twelve times (twice for each of the six
timing groups of the kit's dfrtp_2 that ours lacks). report_dcalc names the library read first
even where the tables come from the other. The two orders mix the libraries differently:

| read first | what OpenSTA 3.1.0 gives |
|---|---|
| ours | the kit's delays with every sigma 0, and no setup or hold check on D |
| the kit's | our delays and sigma, with the kit's setup and hold on D |

OpenSTA also leaves out the RESET_B->Q clear arc of dfrtp_2 by default, so a path from a reset
input through Q is not reported, not even with `-unconstrained`. To time it, give
`set sta_preset_clear_arcs_enabled 1` before the first report. tests/library_order_sta.rs runs
every case of this section.

In Yosys, map flip-flops with
`dfflibmap -liberty` on our library if our cells are wanted, and give `abc` the kit's library
alone: ours holds only the characterised cells, and abc is not meant to see two cells of one
name.

| not in the library yet | what it means for a flow |
|---|---|
| setup, hold, recovery, removal and min_pulse_width of dfrtp_2 | with our library alone or with the kit's copy without our cells, a path that ends at D or RESET_B has no check |
| internal_power, leakage_power | power is not characterised; take power from the kit's library |
| LVF (ocv_sigma_*) of dfrtp_2 in build/lib/tt/ | only in lib/tt-full/ (from `utsig run --full`); CI runs dfrtp_2's sigma by points |

The library comment names the last commit that changed src, decks, Cargo.toml, Cargo.lock or
utsig.toml ("-dirty" when they differ from it). Commit source changes first, then regenerate
lib/tt/ with `utsig run` and commit it on its own.

## Packages

Every package the specification names was served: clap, serde, serde_json (with
float_roundtrip), toml, sha2, libloading, anyhow and statrs (chi-square quantiles) from
crates.io, and ngspice 45 as the machine's libngspice (/usr/local/lib/libngspice.so.0, or
$NGSPICE_LIBRARY_PATH). No substitute was needed. The Liberty reader and writer and the ngspice
binding are our own: the review of the first cells found that liberty-db fills missing header
values with defaults, drops some LVF tables and writes a first line that OpenSTA rejects.

## Layout

    src/spice/   binding (ffi.rs, session.rs), worker.rs, pool.rs, job.rs, measure.rs, deck.rs
    src/liberty/ names.rs (Liberty's names), table.rs (the two-axis table), below kit/ and write/
    src/kit/     paths.rs, header.rs (Liberty header and index grids), lef.rs, mismatch.rs (laws)
    src/device/  sweep.rs, stats.rs (paired estimate), lut.rs, fit.rs, table.rs, report.rs
    src/cell/    kinds.rs (cell descriptions), stimulus.rs, characterise.rs, grid.rs (added points),
                 netlist.rs (the characteriser's reader), model.rs (the characterised cell)
    src/mc/      sample.rs (seeded samples and read-back draws), stats.rs, gate.rs (the gate's runs),
                 draws.rs (draw-only Monte Carlo), paired.rs (paired estimate), report.rs
    src/sigma/   rss.rs (early and late from one-sided steps, the screen), path.rs (the runs),
                 order.rs (the order check's arithmetic), study.rs (step study figures), report.rs
    src/write/   liberty.rs
    src/left_out.rs  signoff/left_out.toml, the tables a gate left out
    src/digest.rs    the --full library's inputs, their digest and its report full-run.md
    src/files.rs     write by a temporary name and a rename
    decks/       SPICE deck templates        signoff/  utsig.toml, utsig.limits.toml (locked), pending,
                                                       left_out.toml
    lib/         committed Liberty sample    reports/  short reports, each naming its run
    src/check/   side_states.rs, device_lut.rs, order.rs, full_points.rs, full_digest.rs, sigma.rs,
                 mean.rs (own checks), accuracy.rs
                 (the accuracy checks and their commands, and the listed misses)
    benches/     mc_pool.rs (Monte Carlo pool against a plain ngspice loop) and its deck,
                 step_study.rs (largest step and reltol), sigma_vs_mc.rs
    doc/         design_review.rst (every failing case of the reviews, its fix and its cover)
    tests/       integration tests, cases/ (inputs Utsig wrote), fixtures/ (files from elsewhere),
                 faults/ (planted-fault patches for signoff's faults check)
