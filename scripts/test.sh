#!/usr/bin/env bash
# Builds, then runs every test (unit tests and real ngspice runs) through ctest, fails on a
# skipped or disabled test that UNMET.md does not list, then the cases the issues named, then the landing check
# (`obleff check`) on its fixed sample, then the planted faults against the same steps.
# Logs: $scratch/ctest.log, $scratch/cases.log, $scratch/check.log and $scratch/faults.log ($OBLEFF_SCRATCH when set,
# as .ci/run sets it).
set -euo pipefail
cd "$(dirname "$0")/.."
scripts/setup.sh
scratch="${OBLEFF_SCRATCH:-$(mktemp -d)}"
# A fresh cache per run: tests assert values from this run's own simulations.
export OBLEFF_CACHE="$scratch/obleff-cache"
# --no-tests=error: a build that registered no test (a failed discovery, a wrong folder) fails here,
# never passes with nothing run (ctest 3.18 and newer; CMakeLists.txt asks for 3.20).
ctest --test-dir build --output-on-failure --no-tests=error -j "$(nproc)" 2>&1 | tee "$scratch/ctest.log"
# A test that did not run proves nothing: each one must be a row of UNMET.md.
scripts/unmet.sh skips "$scratch/ctest.log"
# The cases the issues named (../shared/cases), from their committed copies, each as the issue
# runs it; it ends on `cases: N of M passed` (scripts/cases.sh).
scripts/cases.sh 2>&1 | tee "$scratch/cases.log"
# The landing check writes its models afresh (its own empty cache), with the defaults a user
# gets (char's grid target included), and fails on any check outside its bound that
# data/unproven.md does not list; it ends on `check: N passed, M listed misses (...), K failed`.
start=$(date +%s)
build/obleff check --libs hd,hdll --sample tests/cases/check_sample.txt \
  --vdd mep --temp 25 --out "$scratch/check" --cache "$scratch/check-cache" --jobs "${OBLEFF_JOBS:-$(nproc)}" 2>&1 |
  tee "$scratch/check.log"
echo "test: the check took $(( $(date +%s) - start )) s on ${OBLEFF_JOBS:-$(nproc)} jobs; report $scratch/check/report.md" >&2
# The planted faults: each a patch on a copy of the sources, caught by the same check's steps on
# the same sample and cache (scripts/faults.sh); it ends on `faults: N of 8 caught`.
start=$(date +%s)
scripts/faults.sh "$scratch/check-cache" "$scratch/faults" "${OBLEFF_JOBS:-$(nproc)}" 2>&1 | tee "$scratch/faults.log"
echo "test: the planted faults took $(( $(date +%s) - start )) s on ${OBLEFF_JOBS:-$(nproc)} jobs; table $scratch/faults/faults.md" >&2
