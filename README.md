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
architecture; its review is the design review of 2026-12-19 (docs/review.md says what covers
each finding).

## What is built

| part | state |
|---|---|
| ngspice binding, workers, cache, Monte Carlo samples | built (src/spice, src/cache.rs, src/mc) |
| kit reading: Liberty header, index grids, LEF size, model files | built (src/kit) |
| sky130_fd_sc_hd__clkbuf_4: A->X combinational positive_unate | nominal delay and transition tables at tt, pin capacitance |
| sky130_fd_sc_hd__dfrtp_2: CLK->Q rising_edge non_unate, RESET_B->Q clear positive_unate | nominal tables at tt, pin capacitance, ff group with clear; constraints not yet |
| the other five cells, device layer, sensitivity sigma, LVF, POCV, AOCV, SDC, corners ss and ff | not yet: each is a row of signoff/pending |

The written library is build/lib/tt/utsig_sky130_fd_sc_hd__tt_025C_1v80.lib; a committed copy
is lib/tt/, and reports/tt-first-cells.md gives its kit-table errors and run figures.

## Commands

Set-up and the main job (cargo fetches the crates; the kit is found by `$PDK_ROOT`):

    cargo run --release -- run

It extracts the configured cells' netlists with `signoff extract` where build/extracted/ lacks
them, characterises each cell (build/char/tt/CELL.json) and writes the Liberty library. Progress
is shown as jobs done of total, ngspice runs, cache hits and model loads. A second run with the
same inputs is served from build/cache/ and says that it ran no ngspice.

Other commands: `utsig char CELL` (one cell), `utsig mc CELL --samples 200` (Monte Carlo of the
cell's first arc at an off-grid point: mean, sigma and its 95% chi-square interval), `utsig
report --run "..."` (the short report from build/), `utsig worker` (internal).

Configuration: utsig.toml at the root (kit, corner, cells, seed_base, jobs, build).

The test command, which .ci/run calls after installing what it uses:

    bash tests/ci.sh

It runs the unit and integration tests, `utsig run` from an empty cache and again (which must
run no ngspice), a 200-sample Monte Carlo of clkbuf_4, and `signoff run signoff/utsig.toml`,
then prints signoff/pending and each stage's time.

## Sign-off

`signoff` is a tool this project needs: it is on the machine (`signoff help`), and Utsig never
copies, wraps or re-implements its checks. It simulates the written library again against
ngspice (logic, liberty, arcs, reference). Its last line is the verdict, and only
SIGNOFF PASS is signed off. Today the verdict is SIGNOFF OPEN: what fails is only what
signoff/pending lists (the five cells not characterised yet); that file also lists every part,
check and fault of the specification not built yet, and no release is made while it holds a row.

## Packages

Every package the specification names was served: clap, serde, serde_json, toml, sha2,
libloading and anyhow from crates.io, and ngspice 45 as the machine's libngspice
(/usr/local/lib/libngspice.so.0, or $NGSPICE_LIBRARY_PATH). No substitute was needed.

## Layout

    src/spice/   binding (ffi.rs, session.rs), worker.rs, pool.rs, job.rs, measure.rs, deck.rs
    src/kit/     paths.rs, header.rs (Liberty header and index grids), lef.rs
    src/cell/    kinds.rs (cell descriptions), stimulus.rs, characterise.rs, grid.rs (added points),
                 netlist.rs (the characteriser's reader), arc.rs and model.rs (Liberty's names)
    src/mc/      sample.rs (seeded samples and read-back draws), stats.rs
    src/write/   liberty.rs
    decks/       SPICE deck templates        signoff/  utsig.toml, utsig.limits.toml (locked), pending
    lib/         committed Liberty sample    reports/  short reports, each naming its run
    docs/        review.md (design-review findings and what covers them)
    doc/         design_review.rst (cases of the second review)
    tests/       integration tests, cases/ (inputs Utsig wrote), fixtures/ (files from elsewhere)
