#!/usr/bin/env bash
# The test command (README): unit and integration tests, the device layer and its check, the main
# job on utsig.toml from an empty build folder (nominal tables, then sigma: clkbuf_4 on every grid
# point, dfrtp_2 at one fixed grid point per arc), its second run (which must run no ngspice), the
# side-state check of the written library, the early/late order check, the check that this run's
# sigma points reproduce the committed --full library, the digest of the inputs that decide the
# --full library against its committed report lib/tt-full/full-run.md (while they differ,
# signoff/pending must hold a release: row naming the report's commit, and only then), the Monte
# Carlo gate on the written sigma (its runs are a stage of `utsig run`) and the Monte Carlo mean at
# the smallest load, a Monte Carlo of clkbuf_4, and `signoff run signoff/utsig.toml`, which must
# end SIGNOFF OPEN (only pending rows open) or PASS.
# Each stage prints its time; signoff/pending is printed at the end.
set -euo pipefail
cd "$(dirname "$0")/.."
declare -a times=()
stage() {
    local name=$1; shift
    local begin=$(date +%s)
    echo "== $name"
    "$@"
    times+=("$(printf '%-34s %6d' "$name" $(( $(date +%s) - begin )))")
}

second_run() {
    local output
    output=$(target/release/utsig run 2>&1)
    echo "$output" | tail -n 8
    echo "$output" | grep -q "every result came from the cache: no ngspice run" || { echo "the second run ran ngspice" >&2; return 1; }
}

signoff_run() {
    signoff run signoff/utsig.toml | tee build/signoff.out
    local verdict
    verdict=$(tail -n 1 build/signoff.out)
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) echo "signoff did not end OPEN or PASS: $verdict" >&2; return 1 ;;
    esac
}

rm -rf build/cache build/char build/device build/lib build/mc build/runs build/sigma build/run-summary.json
stage "build" cargo build --release --locked
stage "unit and integration tests" cargo test --release --locked
stage "utsig device (empty cache)" target/release/utsig device
stage "utsig check device-lut" target/release/utsig check device-lut
stage "utsig run (empty cache)" target/release/utsig run
cp build/run-summary.json build/run-summary.first.json
stage "utsig run (second, cached)" second_run
stage "utsig check side-states" target/release/utsig check side-states
stage "utsig check order" target/release/utsig check order
stage "utsig check full-points" target/release/utsig check full-points
stage "utsig check full-digest" target/release/utsig check full-digest
stage "utsig check sigma" target/release/utsig check sigma
stage "utsig check mean" target/release/utsig check mean
stage "utsig mc clkbuf_4, 200 samples" target/release/utsig mc sky130_fd_sc_hd__clkbuf_4 --samples 200
stage "signoff run" signoff_run

echo "== signoff/pending (open rows)"
grep -v '^\s*#' signoff/pending | grep -v '^\s*$'
echo "== stage times (seconds)"
printf '%s\n' "${times[@]}" | tee build/ci-stage-times.txt
