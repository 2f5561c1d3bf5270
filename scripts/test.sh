#!/usr/bin/env bash
# Builds, then runs every test (unit tests and real ngspice runs) through ctest.
set -euo pipefail
cd "$(dirname "$0")/.."
scripts/setup.sh
# A fresh cache per run: tests assert values from this run's own simulations.
export OBLEFF_CACHE="$(mktemp -d)/obleff-cache"
ctest --test-dir build --output-on-failure -j "$(nproc)"
