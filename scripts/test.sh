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
build/obleff check --libs hd,hdll --sample tests/cases/check_sample.txt --vdd mep --temp 25 --plant all \
  --out "$scratch/check" --cache "$scratch/check-cache" --jobs "${OBLEFF_JOBS:-$(nproc)}"
echo "check: $(( $(date +%s) - start )) s on ${OBLEFF_JOBS:-$(nproc)} jobs; report $scratch/check/check/report.md" >&2
