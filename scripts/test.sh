#!/usr/bin/env bash
# Builds, then runs every test (unit tests and real ngspice runs) through ctest, fails on a
# skipped or disabled test that UNMET.md does not list, then runs the landing check
# (`obleff check`) on its fixed sample with every planted fault.
# Logs: $scratch/ctest.log and $scratch/check.log ($OBLEFF_SCRATCH when set, as .ci/run sets it).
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
# The landing check writes its models afresh (its own empty cache) and fails on any check
# outside its bound that UNMET.md does not list, or any planted fault not caught; it ends on
# `check: N passed, M unmet (UNMET.md rows ...), K failed`.
start=$(date +%s)
# --target 0.04: the new corner's grid at a 4 % midpoint target (char's default is 2 %) so that
# the check ends within 60 minutes on 2 cores; the off-grid bound it proves stays 5 %.
build/obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --vdd mep --temp 25 --plant all --target 0.04 \
  --out "$scratch/check" --cache "$scratch/check-cache" --jobs "${OBLEFF_JOBS:-$(nproc)}" 2>&1 | tee "$scratch/check.log"
echo "test: the check took $(( $(date +%s) - start )) s on ${OBLEFF_JOBS:-$(nproc)} jobs; report $scratch/check/report.md" >&2
