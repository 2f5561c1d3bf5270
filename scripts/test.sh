#!/usr/bin/env bash
# Builds, then runs every test (unit tests and real ngspice runs) through ctest, then the
# landing check (`obleff check`) on its fixed sample with every planted fault.
set -euo pipefail
cd "$(dirname "$0")/.."
scripts/setup.sh
# A fresh cache per run: tests assert values from this run's own simulations.
scratch="$(mktemp -d)"
export OBLEFF_CACHE="$scratch/obleff-cache"
ctest --test-dir build --output-on-failure -j "$(nproc)"
# The landing check writes its models afresh (its own empty cache) and fails on any
# check outside its bound or any planted fault not caught. Report: $scratch/check/check/report.md
start=$(date +%s)
# --target 0.04: the new corner's grid at a 4 % midpoint target (char's default is 2 %) so that
# the check ends within 60 minutes on 2 cores; the off-grid bound it proves stays 5 %.
build/obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --vdd mep --temp 25 --plant all --target 0.04 \
  --out "$scratch/check" --cache "$scratch/check-cache" --jobs "${OBLEFF_JOBS:-$(nproc)}"
echo "check: $(( $(date +%s) - start )) s on ${OBLEFF_JOBS:-$(nproc)} jobs; report $scratch/check/check/report.md" >&2
