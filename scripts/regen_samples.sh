#!/usr/bin/env bash
# Regenerates the committed Liberty samples (tests/cases/samples/): hd and hdll, inv_1,
# nand3_1, xnor2_1 and einvp_1 at each library's minimum-energy corner (tt, 25 C).
# Run it whenever the code changes what char writes; the tests read the samples.
set -euo pipefail
cd "$(dirname "$0")/.."
out=$(mktemp -d)/obleff-samples
build/obleff mep --lib hd,hdll --cell inv_1 --temp 25 --vdd-range 0.2:0.5 --out "$out" > /dev/null
libs=$(build/obleff char --libs hd,hdll --cells tests/cases/char_sample.txt --vdd mep --temp 25 --out "$out")
mkdir -p tests/cases/samples
for lib in $libs; do cp "$lib" tests/cases/samples/; done
cp "$out"/mep/*.md tests/cases/samples/ 2>/dev/null || true
ls -la tests/cases/samples
